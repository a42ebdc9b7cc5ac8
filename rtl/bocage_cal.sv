// bocage calibration search

module bocage_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

  localparam logic [4:0] MidCode = 5'd16;

  // one-hot trial bit, zero while no search runs
  logic [4:0] trial;

  // en and the release of rst_n are launched on the falling CLK edge, so they
  // arrive about half a clock period ahead of the clk_logic edge that samples them.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= MidCode;
      trial <= '0;
      done  <= 1'b0;
    end else if (!en) begin
      code  <= MidCode;
      trial <= '0;
      done  <= 1'b0;
    end else if (trial != '0) begin
      // drop the trial bit when the swing is above the reference, then try the next one
      code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
      trial <= trial >> 1;
      done  <= (trial == 5'b00001);
    end else if (!done) begin
      // start a search from the mid code
      code  <= MidCode;
      trial <= 5'b10000;
    end
  end

endmodule
