// Self-checking testbench of the wake-up sequencer

`timescale 1ns / 1fs

module wake_seq_tb;

  localparam real HALF = 10.0;
  localparam real PERIOD = 2 * HALF;
  localparam real SETTLE = 0.00001;
  localparam int unsigned RELEASE_CLOCKS = 34;
  localparam int unsigned MISMATCHES_SHOWN = 20;

  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic clk = 1'b0;
  wire [2:0] pins_out;

  wake_seq dut (
      .pins_in ({rst_n, en, clk}),
      .pins_out(pins_out)
  );

  // The model counts the clock edges since enable last rose (or reset was released), and
  // keeps the enable seen at the last four edges for en_bias. Any rise of the raw enable,
  // even one that no edge has seen fall, is a new enable and restarts the count.
  int unsigned edges_since_start = 0;
  logic [3:0] seen = '0;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      seen = {seen[2:0], en};
      if (edges_since_start < RELEASE_CLOCKS) edges_since_start++;
    end

  always @(posedge en) edges_since_start = 0;

  always @(rst_n) begin
    seen = '0;
    edges_since_start = 0;
  end

  function automatic logic [2:0] expected();
    logic ready;
    ready = rst_n && en && edges_since_start >= RELEASE_CLOCKS;
    return {ready, !ready, rst_n && (seen[2] || seen[3])};
  endfunction

  // comparison
  int unsigned errors = 0;
  int unsigned checks = 0;
  string scenario = "start";

  task automatic compare(input string moment);
    logic [2:0] want;
    want = expected();
    checks++;
    if (pins_out !== want) begin
      errors++;
      if (errors <= MISMATCHES_SHOWN)
        $display("mismatch at %0.3f ns %s, %s: {ready, clamp, en_bias} = %b, expected %b",
                 $realtime, moment, scenario, pins_out, want);
    end
  endtask

  // clock, checked just after each rising edge and just before the next
  initial forever begin
    #(HALF) clk = 1'b1;
    #(HALF) clk = 1'b0;
  end

  always @(posedge clk) begin
    #(SETTLE) compare("after the edge");
    #(PERIOD - 2 * SETTLE) compare("before the next edge");
  end

  always @(en or rst_n) #(SETTLE) compare("after an input change");

  // An input edge on a clock edge is a race in RTL, so the stimulus keeps at least 100 fs away
  // from every clock edge. The checks follow 10 fs after each event.
  localparam real CLEARANCE = 0.0001;

  always @(en or rst_n) begin : clearance
    real phase;
    phase = $realtime - HALF - PERIOD * $floor(($realtime - HALF) / PERIOD);
    if (phase < CLEARANCE - SETTLE || PERIOD - phase < CLEARANCE - SETTLE)
      $fatal(1, "%s: input change %0.5f ns from a clock edge at %0.5f ns", scenario,
             phase < HALF ? phase : phase - PERIOD, $realtime);
  end

  // stimulus helpers
  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic rest(input int unsigned clocks);
    en = 1'b0;
    repeat (clocks) @(posedge clk);
  endtask

  task automatic pulse(input real phase, input real length);
    after_edge(phase);
    en = 1'b1;
    #(length) en = 1'b0;
  endtask

  // enable high for high_ns, low for low_ns, then high for the whole count
  task automatic dropout(input real phase, input real high_ns, input real low_ns);
    after_edge(phase);
    en = 1'b1;
    #(high_ns) en = 1'b0;
    #(low_ns) en = 1'b1;
    #((RELEASE_CLOCKS + 3) * PERIOD) en = 1'b0;
  endtask

  real pulse_ns[$];
  real gap_ns[$];
  int unsigned count_clocks[$];
  real reset_ns[$];
  real cycle_gap_ns[$];
  real phases[$];

  initial begin
    pulse_ns = '{5.0, 15.0, 20.0, 25.0, 40.0, 60.0, 100.0, 340.0, 640.0, 655.0, 665.0, 675.0};
    gap_ns = '{4.0, 12.0, 20.0, 30.0, 50.0, 100.0};
    count_clocks = '{3, 10, 31, 32, 33};
    reset_ns = '{3.0, 25.0, 65.0};
    cycle_gap_ns = '{3.0, 15.0, 20.0, 30.0, 45.0, 65.0, 9.0};

    // reset with the clock running, released between edges
    scenario = "reset";
    repeat (3) @(posedge clk);
    #(7.0) rst_n = 1'b1;
    rest(4);

    scenario = "long enable";
    pulse(3.0, (RELEASE_CLOCKS + 6) * PERIOD);
    rest(6);

    // pulses shorter than the count, from 5 ns between two edges to just past ready
    foreach (pulse_ns[i]) begin
      scenario = $sformatf("pulse of %0.1f ns at 3 ns", pulse_ns[i]);
      pulse(3.0, pulse_ns[i]);
      rest(6);
      scenario = $sformatf("pulse of %0.1f ns at 12.5 ns", pulse_ns[i]);
      pulse(12.5, pulse_ns[i]);
      rest(6);
    end

    // enable dropping during the count, from less than a clock between two edges to 5 clocks
    foreach (count_clocks[j])
      foreach (gap_ns[i]) begin
        scenario = $sformatf("drop of %0.1f ns after %0d clocks", gap_ns[i], count_clocks[j]);
        dropout(6.0, count_clocks[j] * PERIOD + 8.0, gap_ns[i]);
        rest(6);
      end

    // reset during the count and after ready, from shorter than a clock to three clocks
    foreach (reset_ns[i]) begin
      scenario = $sformatf("reset of %0.1f ns during the count", reset_ns[i]);
      after_edge(4.0);
      en = 1'b1;
      #(15 * PERIOD + 5.0) rst_n = 1'b0;
      #(reset_ns[i]) rst_n = 1'b1;
      #((RELEASE_CLOCKS + 3) * PERIOD) en = 1'b0;
      rest(6);

      scenario = $sformatf("reset of %0.1f ns after ready", reset_ns[i]);
      after_edge(4.0);
      en = 1'b1;
      #((RELEASE_CLOCKS + 2) * PERIOD + 5.0) rst_n = 1'b0;
      #(reset_ns[i]) rst_n = 1'b1;
      #((RELEASE_CLOCKS + 3) * PERIOD) en = 1'b0;
      rest(6);
    end

    scenario = "reset released with enable low";
    after_edge(9.0);
    rst_n = 1'b0;
    #(50.0) rst_n = 1'b1;
    rest(3);
    pulse(11.0, (RELEASE_CLOCKS + 2) * PERIOD);
    rest(6);

    // enable edges across the whole clock period, down to 100 fs from the edge on either side
    phases = '{0.0001, 0.001, 0.01, 0.1};
    for (int step = 1; step < 40; step++) phases.push_back(0.5 * step);
    phases.push_back(19.9);
    phases.push_back(19.99);
    phases.push_back(19.999);
    phases.push_back(19.9999);
    foreach (phases[i]) begin
      scenario = $sformatf("enable edges %0.4f ns after a clock edge", phases[i]);
      pulse(phases[i], (RELEASE_CLOCKS + 3) * PERIOD);
      rest(6);
    end

    // several enable cycles in a row, the gaps from less than a clock to a few clocks
    scenario = "first enable cycle";
    after_edge(8.0);
    en = 1'b1;
    foreach (cycle_gap_ns[i]) begin
      #((RELEASE_CLOCKS + 4) * PERIOD + 1.5) en = 1'b0;
      scenario = $sformatf("enable cycle after a gap of %0.1f ns", cycle_gap_ns[i]);
      #(cycle_gap_ns[i]) en = 1'b1;
    end
    #((RELEASE_CLOCKS + 4) * PERIOD) en = 1'b0;
    rest(6);

    $display("errors = %0d", errors);
    $display("wake_seq_tb finished after %0d checks", checks);
    $finish(0);
  end

  // A stimulus that waits on an edge that never comes would otherwise run for ever.
  initial begin
    #(1e6);
    $fatal(1, "stopped at 1 ms of simulated time in %s", scenario);
  end

endmodule
