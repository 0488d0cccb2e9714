// Wake-up sequencer of the downconverter. The enable is synchronised in two flops and
// en_bias is registered from the synchronised enable and a third flop that delays it, so the
// bias starts three clocks after enable. The IF clamp opens and ready rises 34 clocks after
// enable, and any low enable restarts that count, even one that falls between clock edges.
// The clamp closes as soon as the raw enable falls, and en_bias drops two clocks after the
// synchronised enable has fallen, so the outputs are held before the bias goes away.

`timescale 1ns / 1ps

module wake_seq (
    input  logic [2:0] pins_in,   // {rst_n, en, clk}, one vector for d_cosim
    output logic [2:0] pins_out   // {ready, clamp, en_bias}
);

  localparam int unsigned COUNT_CLOCKS = 32;

  logic rst_n, en, clk;
  assign {rst_n, en, clk} = pins_in;

  logic en_meta, en_sync, en_hold;
  logic start_meta, start_sync;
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

  // Count start. A low enable clears both flops at once and they release through two clocks,
  // as in a reset synchroniser, so the count restarts on every new enable, also after a drop
  // that no clock edge has seen.
  logic start_clear_n;
  assign start_clear_n = en & rst_n;

  always_ff @(posedge clk or negedge start_clear_n) begin
    if (!start_clear_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      start_meta <= 1'b1;
      start_sync <= start_meta;
    end
  end

  // Settling count. When enable falls just before an edge, count_q and done_q can catch
  // start_sync while it clears. They are cleared again at the next edge, and start_sync holds
  // ready low until well after that.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= '0;
      done_q  <= 1'b0;
    end else if (!start_sync) begin
      count_q <= '0;
      done_q  <= 1'b0;
    end else if (!done_q) begin
      count_q <= count_q + 5'd1;
      done_q  <= (count_q == 5'(COUNT_CLOCKS - 1));
    end
  end

  // The raw enable gates the clamp so that it closes without a clock, three to four clocks
  // before en_bias drops. start_sync keeps the old done_q from opening the clamp when enable
  // comes back before the count has restarted. rst_n gates the outputs as well, so that they
  // are defined while reset is held even if no clock or reset edge has reached the flops yet.
  logic ready, en_bias;
  assign ready   = done_q & start_sync & en & rst_n;
  assign en_bias = en_bias_q & rst_n;

  assign pins_out = {ready, ~ready, en_bias};

endmodule
