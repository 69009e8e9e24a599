// Test-mode sequencer that steps the stage through its gain check, offset readout and bias readout.
module tmseq #(
  parameter int CLAMP_CLOCKS = 6,
  parameter int PRECHARGE_CLOCKS = 6,
  parameter int READ_CLOCKS = 64,
  parameter int RELEASE_CLOCKS = 6
) (
  input  logic       ph2,
  input  logic       rstn,
  input  logic       strobe,
  output logic [1:0] tm,
  output logic       pre,
  output logic       hold
);

  localparam int COUNT_BITS = $clog2(CLAMP_CLOCKS + PRECHARGE_CLOCKS + READ_CLOCKS + RELEASE_CLOCKS);

  typedef enum logic [1:0] {CLAMP, PRECHARGE, READ, RELEASE} phase_t;

  // RESET SYNCHRONISER
  // Asserted at once, released on the second PH2 edge, so every other register leaves reset
  // inside the clock domain.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ph2 or negedge rstn)
    if (!rstn)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // STROBE SYNCHRONISER
  // Preset high, so that a strobe held high through reset does not count as an edge.
  logic [2:0] strobe_sync;
  logic       start;

  always_ff @(posedge ph2 or negedge reset_n)
    if (!reset_n)
      strobe_sync <= '1;
    else
      strobe_sync <= {strobe_sync[1:0], strobe};

  assign start = strobe_sync[1] & ~strobe_sync[2];

  // NEXT STATE
  phase_t                phase, phase_next;
  logic [COUNT_BITS-1:0] count, count_next;   // clocks left in the phase, less one
  logic [1:0]            tm_next;

  always_comb begin
    tm_next = tm;
    phase_next = phase;
    count_next = count - 1'b1;

    if (tm == 2'd0) begin
      phase_next = CLAMP;
      count_next = '0;
      if (start) begin
        tm_next = 2'd1;
        count_next = COUNT_BITS'(CLAMP_CLOCKS - 1);
      end
    end else if (count == '0) begin
      case (phase)
        CLAMP: begin
          phase_next = PRECHARGE;
          count_next = COUNT_BITS'(PRECHARGE_CLOCKS - 1);
        end
        PRECHARGE: begin
          phase_next = READ;
          count_next = COUNT_BITS'(READ_CLOCKS - 1);
        end
        READ: begin
          phase_next = RELEASE;
          count_next = COUNT_BITS'(RELEASE_CLOCKS - 1);
        end
        RELEASE: begin
          tm_next = tm == 2'd3 ? 2'd0 : tm + 2'd1;
          phase_next = CLAMP;
          count_next = tm == 2'd3 ? '0 : COUNT_BITS'(CLAMP_CLOCKS - 1);
        end
      endcase
    end
  end

  // REGISTERS
  // PRE and HOLD are decoded ahead of their flops, so the swdrv pins see no glitch.
  always_ff @(posedge ph2 or negedge reset_n)
    if (!reset_n) begin
      tm <= 2'd0;
      phase <= CLAMP;
      count <= '0;
      pre <= 1'b0;
      hold <= 1'b0;
    end else begin
      tm <= tm_next;
      phase <= phase_next;
      count <= count_next;
      pre <= tm_next != 2'd0 && phase_next == PRECHARGE;
      hold <= tm_next != 2'd0 && phase_next == READ;
    end

endmodule
