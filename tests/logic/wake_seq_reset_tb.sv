// Reset test of the wake-up sequencer: no output may be unknown once reset is asserted

`timescale 1ns / 1ps

module wake_seq_reset_tb;

  localparam int unsigned INSTANCES = 2;

  // Instance 0 has rst_n low from its declaration, so its flops see no reset edge until the
  // clock runs. Instance 1 has rst_n unknown first and asserted at 5 ns.
  logic [INSTANCES-1:0] rst_n = 2'bx0;
  logic en;
  logic clk;
  wire [2:0] pins_out[INSTANCES];
  bit asserted[INSTANCES];

  for (genvar i = 0; i < INSTANCES; i++) begin : instance_
    wake_seq dut (
        .pins_in ({rst_n[i], en, clk}),
        .pins_out(pins_out[i])
    );
  end

  int unsigned unknown_outputs = 0;
  int unsigned checks = 0;

  // Icarus 13 reads $isunknown(pins_out[i][b]) as 1 for a bit that is 0, so each vector is
  // copied first and its bits compared with 0 and 1.
  task automatic sample(input string moment);
    logic [2:0] value;
    for (int i = 0; i < INSTANCES; i++)
      if (asserted[i]) begin
        value = pins_out[i];
        for (int b = 0; b < 3; b++) begin
          checks++;
          if (value[b] !== 1'b0 && value[b] !== 1'b1) begin
            unknown_outputs++;
            $display("unknown output bit %0d of instance %0d at %0.3f ns, %s: %b", b, i, $realtime,
                     moment, value);
          end
        end
      end
  endtask

  task automatic sample_for(input int unsigned steps, input string moment);
    repeat (steps) begin
      #1.0;
      sample(moment);
    end
  endtask

  initial begin
    asserted[0] = 1'b1;
    en = 1'bx;
    clk = 1'bx;
    sample_for(5, "reset held from time zero");

    rst_n[1] = 1'b0;
    asserted[1] = 1'b1;
    sample_for(40, "reset held, enable and clock unknown");

    // clock with reset held, enable still unknown
    repeat (5) begin
      clk = 1'b0;
      sample_for(10, "reset held, clock running");
      clk = 1'b1;
      sample_for(10, "reset held, clock running");
    end

    // release between clock edges with enable low
    en = 1'b0;
    clk = 1'b0;
    #3.0 rst_n = '1;
    sample("reset released");
    repeat (10) begin
      sample_for(7, "released, enable low");
      clk = 1'b1;
      sample_for(10, "released, enable low");
      clk = 1'b0;
      sample_for(3, "released, enable low");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("wake_seq_reset_tb finished after %0d checks", checks);
    $finish(0);
  end

endmodule
