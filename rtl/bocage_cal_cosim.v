// bocage calibration co-simulation wrapper

// Keep one input and one output vector, because vlnggen would otherwise hand
// the ports to d_cosim in an order of its own. d_cosim takes each vector msb
// first, so the pins read [cmp en rst_n clk] and [done code4 .. code0].
module bocage_cal_cosim (
    input  wire [3:0] in,
    output wire [5:0] out
);

  bocage_cal cal (
      .clk  (in[0]),
      .rst_n(in[1]),
      .en   (in[2]),
      .cmp  (in[3]),
      .code (out[4:0]),
      .done (out[5])
  );

endmodule
