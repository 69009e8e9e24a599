// Runs one test sequence for the recordings of the analog benches.
`timescale 1ns / 1ps

module record_tb #(
  parameter int READ_CLOCKS = 64   // shortened for the stress bench's recording
);

  localparam realtime PERIOD = 200.0;
  localparam realtime FIRST_EDGE = 100.0;
  localparam realtime HIGH_TIME = 97.7;
  localparam realtime RESET_END = 250.0;
  // Sampled first on the edge at 0.9 us, so step 1's CLAMP starts on the edge at 1.3 us, after
  // the amplify phase from 1.1 us that the mux bench reads in normal mode.
  localparam realtime STROBE_TIME = 800.0;
  localparam realtime STOP_TIME = 60000.0;

  logic       ph2 = 1'b0;
  logic       rstn;
  logic       strobe = 1'b0;
  logic [1:0] tm;
  logic       pre;
  logic       hold;

  tmseq #(.READ_CLOCKS(READ_CLOCKS)) dut (
    .ph2(ph2),
    .rstn(rstn),
    .strobe(strobe),
    .tm(tm),
    .pre(pre),
    .hold(hold)
  );

  initial begin
    #(FIRST_EDGE);
    forever begin
      ph2 = 1'b1;
      #(HIGH_TIME);
      ph2 = 1'b0;
      #(PERIOD - HIGH_TIME);
    end
  end

  // OUTPUTS AFTER EACH EDGE
  // Printed 1 ns after the edge with the edge's own time
  always @(posedge ph2) begin
    #1;
    $display("%0.3f %0d %0d %0d", $realtime - 1.0, tm, pre, hold);
  end

  initial begin
    rstn = 1'b0;
    #1;
    $display("%0.3f %0d %0d %0d", 0.0, tm, pre, hold);
    #(RESET_END - 1.0);
    rstn = 1'b1;
    #(STROBE_TIME - RESET_END);
    strobe = 1'b1;
    #(PERIOD * 5);
    strobe = 1'b0;
    #(STOP_TIME - $realtime);
    $finish;
  end

endmodule
