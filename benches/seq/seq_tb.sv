// Self-checking testbench of the test-mode sequencer against a model of its step table.
`timescale 1ns / 1ps

module seq_tb;

  localparam int CLAMP_CLOCKS = 6;
  localparam int PRECHARGE_CLOCKS = 6;
  localparam int READ_CLOCKS = 64;
  localparam int RELEASE_CLOCKS = 6;
  localparam int STEP_CLOCKS = CLAMP_CLOCKS + PRECHARGE_CLOCKS + READ_CLOCKS + RELEASE_CLOCKS;
  localparam int SEQUENCE_CLOCKS = 3 * STEP_CLOCKS;
  localparam realtime PERIOD = 200.0;
  localparam realtime FIRST_EDGE = 100.0;
  localparam realtime HIGH_TIME = 97.7;
  localparam realtime MIN_RELEASE = 300.0;

  logic       ph2 = 1'b0;
  logic       rstn;
  logic       strobe = 1'b0;
  logic [1:0] tm;
  logic       pre;
  logic       hold;

  tmseq #(
    .CLAMP_CLOCKS(CLAMP_CLOCKS),
    .PRECHARGE_CLOCKS(PRECHARGE_CLOCKS),
    .READ_CLOCKS(READ_CLOCKS),
    .RELEASE_CLOCKS(RELEASE_CLOCKS)
  ) dut (
    .ph2(ph2),
    .rstn(rstn),
    .strobe(strobe),
    .tm(tm),
    .pre(pre),
    .hold(hold)
  );

  int mismatches = 0;
  int rule_violations = 0;
  int x_outputs = 0;
  int sequences = 0;
  int ignored_starts = 0;
  int resets = 0;

  // CLOCK
  // As in the analog benches: PH2 rises at 100 ns + k * 200 ns and is high for 97.7 ns.
  initial begin
    #(FIRST_EDGE);
    forever begin
      ph2 = 1'b1;
      #(HIGH_TIME);
      ph2 = 1'b0;
      #(PERIOD - HIGH_TIME);
    end
  end

  // STEP TABLE
  // Expected {TM, PRE, HOLD} in each clock of a sequence
  logic [3:0] table_row [SEQUENCE_CLOCKS];

  int row = 0;

  initial begin
    for (int step = 1; step <= 3; step++) begin
      for (int k = 0; k < CLAMP_CLOCKS; k++) table_row[row++] = {2'(step), 2'b00};
      for (int k = 0; k < PRECHARGE_CLOCKS; k++) table_row[row++] = {2'(step), 2'b10};
      for (int k = 0; k < READ_CLOCKS; k++) table_row[row++] = {2'(step), 2'b01};
      for (int k = 0; k < RELEASE_CLOCKS; k++) table_row[row++] = {2'(step), 2'b00};
    end
  end

  // REFERENCE MODEL
  // The sequencer leaves reset on the third PH2 edge after RSTN rises. A strobe sampled low at
  // one edge and high at the next starts a sequence two edges later, if TM is 0 before that
  // edge. Samples taken in reset count as high.
  int         edge_count = 0;
  int         edges_since_reset = 0;
  int         start_edge = -1;
  logic       last_sample = 1'b1;
  bit         running = 1'b0;
  int         clock_in_sequence = 0;
  logic [3:0] expected = 4'b0000;

  always @(negedge rstn) begin
    edges_since_reset = 0;
    start_edge = -1;
    last_sample = 1'b1;
    running = 1'b0;
    expected = 4'b0000;
  end

  always @(posedge ph2) begin
    bit idle_before;

    edge_count++;
    if (rstn !== 1'b1) begin
      edges_since_reset = 0;
    end else if (edges_since_reset < 2) begin
      edges_since_reset++;
    end else begin
      idle_before = !running;
      if (running) begin
        clock_in_sequence++;
        if (clock_in_sequence == SEQUENCE_CLOCKS) begin
          running = 1'b0;
          sequences++;
        end
      end
      if (start_edge == edge_count) begin
        if (idle_before) begin
          running = 1'b1;
          clock_in_sequence = 0;
        end else begin
          ignored_starts++;
        end
      end
      if (strobe && !last_sample) start_edge = edge_count + 2;
      last_sample = strobe;
      expected = running ? table_row[clock_in_sequence] : 4'b0000;
    end
  end

  // OUTPUT CHECKS
  // One nanosecond after every PH2 edge and every reset, once the first reset is applied
  task automatic check_outputs();
    if ((^{tm, pre, hold}) === 1'bx) begin
      x_outputs++;
      $display("%t: unknown output tm=%b pre=%b hold=%b", $realtime, tm, pre, hold);
    end
    if ({tm, pre, hold} !== expected) begin
      mismatches++;
      if (mismatches <= 10)
        $display("%t: got tm=%b pre=%b hold=%b, expected %b", $realtime, tm, pre, hold, expected);
    end
  endtask

  bit reset_seen = 1'b0;

  always @(posedge ph2) if (reset_seen) #1 check_outputs();

  always @(negedge rstn) begin
    reset_seen = 1'b1;
    #1 check_outputs();
  end

  // RULES
  // A reset drops every output at once and is left out of the rules.
  realtime idle_since = 0.0;
  logic [1:0] tm_before = 2'd0;

  always @(hold)
    if (rstn === 1'b1 && ph2 !== 1'b1) begin
      rule_violations++;
      $display("%t: HOLD changed while PH2 was low", $realtime);
    end

  always @(pre or hold) begin
    #0.001;
    if (pre === 1'b1 && hold === 1'b1) begin
      rule_violations++;
      $display("%t: PRE and HOLD both high", $realtime);
    end
  end

  always @(pre or hold)
    if (pre === 1'b0 && hold === 1'b0) idle_since = $realtime;

  always @(tm) begin
    #0.001;
    if (rstn === 1'b1 && tm_before != 2'd0 && tm !== tm_before) begin
      if (pre !== 1'b0 || hold !== 1'b0 || $realtime - idle_since < MIN_RELEASE) begin
        rule_violations++;
        $display("%t: TM left %0d without a %0.1f ns release step", $realtime, tm_before,
                 MIN_RELEASE);
      end
    end
    tm_before = tm;
  end

  // STIMULUS
  // Every strobe and reset change keeps 2 ns from a PH2 rising edge, where the synchronisers'
  // sampling would be a race in zero-delay simulation.
  int seed = 20261225;

  function automatic realtime clear_of_edge(realtime when);
    realtime phase = when - FIRST_EDGE - PERIOD * $floor((when - FIRST_EDGE) / PERIOD);
    if (phase < 2.0) return when + 2.0 - phase;
    if (phase > PERIOD - 2.0) return when + PERIOD + 2.0 - phase;
    return when;
  endfunction

  function automatic realtime edge_time(int edge_index);
    return FIRST_EDGE + PERIOD * (edge_index - 1);
  endfunction

  task automatic wait_until(realtime when);
    if (when > $realtime) #(when - $realtime);
  endtask

  task automatic random_wait(int longest_ns);
    realtime delay = 1.0 + $unsigned($random(seed)) % longest_ns + 0.001 * ($unsigned($random(seed)) % 1000);
    wait_until(clear_of_edge($realtime + delay));
  endtask

  task automatic pulse_strobe(int longest_ns);
    strobe = 1'b1;
    random_wait(longest_ns);
    strobe = 1'b0;
  endtask

  task automatic pulse_reset(int longest_ns);
    rstn = 1'b0;
    resets++;
    random_wait(longest_ns);
    rstn = 1'b1;
  endtask

  // Strobe sampled high first at the given edge
  task automatic strobe_at_edge(int edge_index);
    wait_until(edge_time(edge_index) - 50.0);
    strobe = 1'b1;
    wait_until(edge_time(edge_index + 3) + 50.0);
    strobe = 1'b0;
  endtask

  initial begin
    int first;
    int choice;

    // power-up reset
    rstn = 1'b0;
    random_wait(1000);
    rstn = 1'b1;
    random_wait(2000);

    // single sequence, then starts two and one edges before it returns to idle
    first = edge_count + 3;
    strobe_at_edge(first - 2);
    strobe_at_edge(first + SEQUENCE_CLOCKS - 2);
    wait_until(edge_time(first + SEQUENCE_CLOCKS + 20) + 50.0);
    first = edge_count + 3;
    strobe_at_edge(first - 2);
    strobe_at_edge(first + SEQUENCE_CLOCKS - 1);
    wait_until(edge_time(first + 2 * SEQUENCE_CLOCKS + 20) + 50.0);

    // strobe held high through a reset
    strobe = 1'b1;
    pulse_reset(3000);
    random_wait(5000);
    strobe = 1'b0;
    random_wait(2000);

    // random strobes, with resets now and then
    repeat (400) begin
      choice = $unsigned($random(seed)) % 20;
      random_wait(choice < 10 ? 2000 : 60000);
      if (choice == 0)
        pulse_reset(1000);
      else if (choice < 4)
        pulse_strobe(150);
      else
        pulse_strobe(2000);
    end
    wait_until($realtime + PERIOD * (SEQUENCE_CLOCKS + 10));

    $display("%0d sequences run, %0d starts ignored while busy, %0d resets", sequences,
             ignored_starts, resets);
    // A run that never completes a sequence or ignores a start has checked too little.
    if (sequences < 20 || ignored_starts < 10) begin
      $display("too few sequences or ignored starts");
      mismatches++;
    end
    $display("%0d mismatches, %0d rule violations", mismatches, rule_violations);
    $display("failures = %0d", mismatches + rule_violations);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
