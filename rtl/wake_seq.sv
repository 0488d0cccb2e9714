// Wake-up sequencer of the downconverter. The enable is synchronised in two flops and
// en_bias is registered from the synchronised enable and a third flop that delays it, so the
// bias starts three clocks after enable. The IF clamp opens and ready rises 34 clocks after
// enable. The clamp closes as soon as the raw enable falls, and en_bias drops two clocks after
// the synchronised enable has fallen, so the outputs are held before the bias goes away.

`timescale 1ns / 1ps

module wake_seq (
    input  logic [2:0] pins_in,   // {rst_n, en, clk}, one vector for d_cosim
    output logic [2:0] pins_out   // {ready, clamp, en_bias}
);

  localparam int unsigned COUNT_CLOCKS = 32;

  logic rst_n, en, clk;
  assign {rst_n, en, clk} = pins_in;

  logic en_meta, en_sync, en_hold;
  logic en_bias_q;
  logic done_q;
  logic [4:0] count_q;

  // enable synchroniser and its delayed copy
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      en_hold <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
      en_hold <= en_sync;
    end
  end

  // Bias enable with one clock of hold. Only synchronised enables feed it, because
  // en_meta may still be metastable.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_bias_q <= 1'b0;
    else        en_bias_q <= en_sync | en_hold;
  end

  // settling count, restarted by any drop of the synchronised enable
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= '0;
      done_q  <= 1'b0;
    end else if (!en_sync) begin
      count_q <= '0;
      done_q  <= 1'b0;
    end else if (!done_q) begin
      count_q <= count_q + 5'd1;
      done_q  <= (count_q == 5'(COUNT_CLOCKS - 1));
    end
  end

  // The raw enable gates the clamp so that it closes without a clock, two to three clocks
  // before en_bias drops. rst_n gates the outputs as well, so that they are defined
  // while reset is held even if no clock or reset edge has reached the flops yet.
  logic ready, en_bias;
  assign ready   = done_q & en & rst_n;
  assign en_bias = en_bias_q & rst_n;

  assign pins_out = {ready, ~ready, en_bias};

endmodule
