// bocage calibration reset test

// This file is compiled ahead of rtl/bocage_cal.sv, which has no timescale of its
// own and takes this one.
`timescale 1ns / 1ps

module bocage_cal_reset;

  localparam int HalfPeriod = 12;
  localparam logic [4:0] MidCode = 5'd16;

  logic clk;
  logic rst_n;
  logic en;
  logic cmp;
  logic clock_running = 1'b0;
  wire [4:0] code;
  wire done;

  bocage_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  // clock, left unknown until started
  always begin
    #HalfPeriod;
    if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  int unknown_outputs = 0;
  int checks = 0;

  // Count the output bits that are unknown, and the known ones that differ from the
  // expected values when those are given.
  task automatic check(string what, logic [4:0] want_code, logic want_done, bit known_only);
    int bad = 0;
    checks++;
    for (int index = 0; index < 5; index++)
      if ($isunknown(code[index]) || (!known_only && code[index] !== want_code[index])) bad++;
    if ($isunknown(done) || (!known_only && done !== want_done)) bad++;
    if (bad != 0) begin
      unknown_outputs += bad;
      if (known_only)
        $display("FAIL %s: code %b, DONE %b, expected known bits", what, code, done);
      else
        $display("FAIL %s: code %b, DONE %b, expected %b and %b", what, code, done, want_code,
                 want_done);
    end
  endtask

  task automatic wait_falling();
    @(negedge clk);
  endtask

  initial begin
    // every input unknown, the clock stopped
    clk = 1'bx;
    rst_n = 1'bx;
    en = 1'bx;
    cmp = 1'bx;
    #5;
    rst_n = 1'b0;
    #1;
    check("reset from unknown inputs, clock stopped", MidCode, 1'b0, 0);

    // start the clock with reset held, EN and CMP unknown
    clk = 1'b0;
    clock_running = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 check("reset held over a rising edge, EN and CMP unknown", MidCode, 1'b0, 0);
      wait_falling();
      #1 check("reset held over a falling edge, EN and CMP unknown", MidCode, 1'b0, 0);
    end

    // release on the falling edge with EN and CMP still unknown
    rst_n = 1'b1;
    #1 check("just after release, EN and CMP unknown", MidCode, 1'b0, 0);
    @(posedge clk);
    #1 check("first edge after release, EN and CMP unknown", MidCode, 1'b0, 0);
    $display("reset with unknown inputs: %0d checks, %0d bad output bits", checks, unknown_outputs);

    // worst case: reset during a search with EN high and CMP high
    wait_falling();
    en = 1'b1;
    cmp = 1'b0;
    repeat (3) wait_falling();
    cmp = 1'b1;
    @(posedge clk);
    #3;
    rst_n = 1'b0;
    #1 check("reset asserted between edges mid-search", MidCode, 1'b0, 0);
    repeat (3) begin
      @(posedge clk);
      #1 check("reset held mid-search, EN and CMP high", MidCode, 1'b0, 0);
    end
    wait_falling();
    rst_n = 1'b1;
    #1 check("just after release, EN and CMP high", MidCode, 1'b0, 0);
    @(posedge clk);
    #1 check("first edge after release, EN and CMP high", MidCode, 1'b0, 0);
    repeat (5) begin
      @(posedge clk);
      #1 check("search after release, CMP high", MidCode, 1'b0, 1);
    end
    check("search after release ends", 5'd0, 1'b1, 0);
    $display("reset mid-search: %0d checks, %0d bad output bits", checks, unknown_outputs);

    // reset with EN low and CMP unknown, then a search with CMP low
    wait_falling();
    en = 1'bx;
    cmp = 1'bx;
    rst_n = 1'b0;
    #1 check("reset after a search, EN and CMP unknown", MidCode, 1'b0, 0);
    @(posedge clk);
    wait_falling();
    en = 1'b0;
    rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1 check("idle after release, EN low, CMP unknown", MidCode, 1'b0, 0);
    end
    wait_falling();
    en = 1'b1;
    cmp = 1'b0;
    repeat (6) begin
      @(posedge clk);
      #1 check("search with CMP low", MidCode, 1'b0, 1);
    end
    check("search with CMP low ends", 5'd31, 1'b1, 0);
    $display("reset after a search: %0d checks, %0d bad output bits", checks, unknown_outputs);

    $display("%0d checks run", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // bound the run by cycles
  initial begin
    #(400 * 2 * HalfPeriod);
    $display("FAIL reset test still running after 400 cycles");
    $fatal(1, "reset test did not finish");
  end

endmodule
