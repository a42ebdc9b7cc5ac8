// bocage calibration logic testbench

module bocage_cal_bench;

  localparam real ClockPeriod = 25.0;
  localparam real LogicDelay = 2.0;
  localparam int MidCode = 16;
  localparam int SearchEdges = 5;
  localparam int HoldCycles = 4;
  localparam int MaxCycles = 20000;

  logic clk = 1'b0;
  logic clk_logic;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic [4:0] code;
  logic done;

  bocage_cal dut (
      .clk  (clk_logic),
      .rst_n(rst_n),
      .en   (en),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  // CLK at 40 MHz, clk_logic behind it through the clock buffer
  always #(ClockPeriod / 2) clk = ~clk;
  assign #(LogicDelay) clk_logic = clk;

  // detector level of each code in uV, the drain swing rising as the square root of the driver current
  int level[32];
  int offset_uv = 0;
  int target_uv = 0;

  typedef enum {
    Detector,
    StuckLow,
    StuckHigh,
    Noise
  } comparator_t;
  comparator_t comparator = Detector;
  logic [31:0] noise = 32'h2545_f491;

  // Strobe the comparator on the rising CLK edge, so clk_logic reads a settled decision
  // as in the product. CMP is high when the level plus offset is above the target.
  always @(posedge clk) begin
    noise = noise ^ (noise << 13);
    noise = noise ^ (noise >> 17);
    noise = noise ^ (noise << 5);
    case (comparator)
      Detector:  cmp <= (level[code] + offset_uv > target_uv);
      StuckLow:  cmp <= 1'b0;
      StuckHigh: cmp <= 1'b1;
      default:   cmp <= noise[0];
    endcase
  end

  // bound the run by cycles
  initial begin
    #(MaxCycles * ClockPeriod);
    $display("FAIL bench still running after %0d cycles", MaxCycles);
    $fatal(1, "bench did not finish");
  end

  int failures = 0;
  int checks = 0;
  string label = "";

  function automatic void check(string what, int got, int want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %s: %s is %0d, expected %0d", label, what, got, want);
    end
  endfunction

  // Find the highest code whose CMP is low by a scan of the model, not by a search.
  function automatic int reference_code();
    int result = 0;
    if (comparator == StuckLow) return 31;
    if (comparator == StuckHigh) return 0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (!(level[candidate] + offset_uv > target_uv)) result = candidate;
    return result;
  endfunction

  // Put the target a given percentage of the way from a code's level to the next one.
  function automatic void aim(int wanted, int offset, int percent);
    int gap;
    offset_uv = offset;
    if (wanted < 0) begin
      target_uv = level[0] + offset - 1000;
      return;
    end
    gap = (wanted < 31) ? level[wanted+1] - level[wanted] : level[31] - level[30];
    target_uv = level[wanted] + offset + gap * percent / 100;
  endfunction

  // Follow a search from the edge that samples EN up to edge `last`, checking each
  // trial code and DONE at the falling edge after it. EN must have been raised on
  // the falling edge just before. CMP still holds the decision of the edge observed.
  task automatic follow(int last);
    int predicted = MidCode;
    int trial = MidCode;
    for (int edge_index = 0; edge_index <= last; edge_index++) begin
      @(negedge clk);
      if (edge_index > 0) begin
        predicted = (cmp ? predicted & ~trial : predicted) | (trial >> 1);
        trial = trial >> 1;
      end
      check($sformatf("code after edge %0d", edge_index), int'(code), predicted);
      check($sformatf("DONE after edge %0d", edge_index), int'(done),
            int'(edge_index == SearchEdges));
    end
  endtask

  // Hold EN high after DONE while CMP toggles at random, and check that nothing moves.
  task automatic hold(int final_code, int cycles);
    comparator_t saved = comparator;
    comparator = Noise;
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(negedge clk);
      check($sformatf("code %0d cycles after DONE", cycle), int'(code), final_code);
      check($sformatf("DONE %0d cycles after DONE", cycle), int'(done), 1);
    end
    comparator = saved;
  endtask

  // Drop EN on this falling edge and check the idle state at the following ones.
  task automatic idle(int cycles);
    en = 1'b0;
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(negedge clk);
      check($sformatf("code %0d cycles after EN fell", cycle), int'(code), MidCode);
      check($sformatf("DONE %0d cycles after EN fell", cycle), int'(done), 0);
    end
  endtask

  // Run a whole search from this falling edge and return to idle.
  task automatic search();
    int expected = reference_code();
    en = 1'b1;
    follow(SearchEdges);
    check("final code", int'(code), expected);
    hold(expected, HoldCycles);
    idle(2);
  endtask

  // Assert RST_N on this falling edge, check it at once and over two logic edges.
  task automatic reset_now();
    rst_n = 1'b0;
    #1;
    check("code 1 ns after RST_N fell", int'(code), MidCode);
    check("DONE 1 ns after RST_N fell", int'(done), 0);
    for (int cycle = 1; cycle <= 2; cycle++) begin
      @(negedge clk);
      check($sformatf("code %0d cycles into reset", cycle), int'(code), MidCode);
      check($sformatf("DONE %0d cycles into reset", cycle), int'(done), 0);
    end
  endtask

  int offsets[3] = '{-30000, 0, 30000};
  int percents[3] = '{0, 50, 99};
  int group_failures;
  int searches;

  initial begin
    for (int candidate = 0; candidate < 32; candidate++)
      level[candidate] = int'(460000.0 * $sqrt((2.0 + 0.25 * candidate) / 4.25));

    // reset from idle
    label = "power-up reset";
    @(negedge clk);
    reset_now();
    rst_n = 1'b1;
    @(negedge clk);
    check("code after reset released", int'(code), MidCode);
    check("DONE after reset released", int'(done), 0);
    $display("power-up reset: %0d failed checks", failures);

    // every final code at three offsets and three target positions
    group_failures = failures;
    searches = 0;
    foreach (offsets[o]) begin
      for (int wanted = -1; wanted < 32; wanted++) begin
        foreach (percents[p]) begin
          if (wanted < 0 && p > 0) continue;
          aim(wanted, offsets[o], percents[p]);
          label = $sformatf("sweep offset %0d uV target %0d uV", offset_uv, target_uv);
          check("reference code of the sweep point", reference_code(), (wanted < 0) ? 0 : wanted);
          search();
          searches++;
        end
      end
      $display("sweep at offset %0d uV done", offsets[o]);
    end
    $display("offset and target sweep: %0d searches, %0d failed checks", searches,
             failures - group_failures);

    // CMP stuck at either level
    group_failures = failures;
    comparator = StuckLow;
    label = "CMP stuck low";
    search();
    comparator = StuckHigh;
    label = "CMP stuck high";
    search();
    comparator = Detector;
    $display("CMP stuck low and high: 2 searches, %0d failed checks", failures - group_failures);

    // EN dropped after each edge of a search, then a fresh search to another code
    group_failures = failures;
    searches = 0;
    for (int last = 0; last < SearchEdges; last++) begin
      for (int low_cycles = 1; low_cycles <= 3; low_cycles += 2) begin
        aim(9 + last, 0, 50);
        label = $sformatf("EN dropped after edge %0d for %0d cycles", last, low_cycles);
        en = 1'b1;
        follow(last);
        idle(low_cycles);
        aim(22 - last, 0, 50);
        search();
        searches++;
      end
    end
    $display("EN dropped mid-search: %0d aborts and fresh searches, %0d failed checks", searches,
             failures - group_failures);

    // RST_N asserted after each edge of a search and once DONE was held, then released
    // with EN still high, or with EN low and raised a cycle later
    group_failures = failures;
    searches = 0;
    for (int last = 0; last <= SearchEdges + 1; last++) begin
      for (int enabled = 0; enabled < 2; enabled++) begin
        aim(5 + 2 * last, -10000, 50);
        label = $sformatf("RST_N asserted after edge %0d, EN %s at release", last,
                          (enabled != 0) ? "high" : "low");
        en = 1'b1;
        follow((last > SearchEdges) ? SearchEdges : last);
        if (last > SearchEdges) hold(reference_code(), 2);
        if (enabled == 0) en = 1'b0;
        aim(26 - 2 * last, 10000, 50);
        reset_now();
        rst_n = 1'b1;
        if (enabled == 0) begin
          @(negedge clk);
          check("code a cycle after release with EN low", int'(code), MidCode);
          check("DONE a cycle after release with EN low", int'(done), 0);
        end
        search();
        searches++;
      end
    end
    $display("RST_N mid-search: %0d resets and fresh searches, %0d failed checks", searches,
             failures - group_failures);

    $display("%0d checks run", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
