// Counts F periods per P period of the loop model with the loop open.
`timescale 1ns/1fs

module divider_tb;

  logic       en, loop_en, f;
  logic [5:0] coarse;
  real        last_f, last_p, f_period;
  int         f_edges;

  vigmet_loop loop (
    .en      (en),
    .coarse  (coarse),
    .loop_en (loop_en),
    .f       (f)
  );

  initial begin
    en = 1'b0;
    loop_en = 1'b0;
    coarse = 6'd32;
    f_edges = 0;
    last_f = 0.0;
    last_p = -1.0;
    #1000.0 en = 1'b1;
    #4000.0 $finish;
  end

  // MEASUREMENT
  // Only edges after 2 us count, when the ring has settled at the preset.
  always @(posedge f) begin
    if ($realtime > 3000.0) begin
      f_period = $realtime - last_f;
      f_edges++;
    end
    last_f = $realtime;
  end

  always @(posedge loop.p)
    if ($realtime > 3000.0) begin
      if (last_p > 0.0) $display("p_period %.4f f_period %.4f", $realtime - last_p, f_period);
      last_p = $realtime;
    end

endmodule
