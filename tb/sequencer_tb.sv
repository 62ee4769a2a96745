`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime PERIOD = 50.0;
  localparam int WATCHDOG_CLOCKS = 3000;
  localparam int PRINTED_FAILURES = 40;

  logic pd;
  logic clk = 1'b0;
  logic ota_en;
  wire  bias_en, ota_on, hold, ready;

  int      failures = 0;
  int      clocks = 0;
  int      gated_moves = 0;
  string   scenario = "reset";
  string   bias_log, ota_log, hold_log, cm_log, ready_log;
  realtime released_at, ready_at;

  sequencer dut (
      .pd,
      .clk,
      .ota_en,
      .bias_en,
      .ota_on,
      .hold,
      .ready
  );

  // clock and edge count
  // clocks counts the rising edges seen with pd low. It is updated before
  // anything that waits on the edge runs, so tasks and monitors read the new count.
  always begin
    #(PERIOD / 2) clk = 1'b1;
    if (pd === 1'b0) clocks++;
    #(PERIOD / 2) clk = 1'b0;
  end

  function automatic void fail(string what);
    failures++;
    if (failures <= PRINTED_FAILURES) $display("FAIL at %0.3f ns in %s: %s", $realtime, scenario, what);
  endfunction

  // sign-off reads the bare name, people and tests the qualified one
  task automatic report();
    $display("failures = %0d", failures);
    $display("sequencer.failures = %0d", failures);
    $finish;
  endtask

  function automatic string mark(logic level);
    return $sformatf(" %s%0d", level === 1'b1 ? "+" : level === 1'b0 ? "-" : "x", clocks);
  endfunction

  // output history in clock numbers
  always @(bias_en) bias_log = {bias_log, mark(bias_en)};
  always @(ota_on) ota_log = {ota_log, mark(ota_on)};
  always @(hold) hold_log = {hold_log, mark(hold)};
  always @(dut.cm_en) cm_log = {cm_log, mark(dut.cm_en)};
  always @(ready) ready_log = {ready_log, mark(ready)};
  always @(posedge ready) ready_at = $realtime;

  // unknown outputs
  // Icarus 13 takes $isunknown of a concatenation as true even when every bit is
  // known, so the xor reduction stands in for it.
  function automatic void expect_known(string which, logic [3:0] outputs);
    if ((^outputs) === 1'bx)
      fail($sformatf("unknown output of %s, (bias_en ota_on hold ready) %b", which, outputs));
  endfunction

  always @(clk or pd) begin
    #1ps;
    expect_known("the first sequencer", {bias_en, ota_on, hold, ready});
  end

  // gated clock in power-down
  always @(dut.clk_gated) if (pd === 1'b1) gated_moves++;

  always @(posedge dut.clk_gated) if (pd !== 1'b0) fail("gated clock rose with pd high");

  // an OTA is never on without its hold
  always @(posedge ota_on) begin
    #1ps;
    if (hold !== 1'b1) fail("ota_on rose without hold");
  end

  always @(negedge clk)
    if (pd === 1'b0 && hold !== (ota_on & ~dut.cm_en))
      fail($sformatf("hold %b with ota_on %b and cm_en %b", hold, ota_on, dut.cm_en));

  // slice bias and common-mode settling
  // A transistor run's typical settling time to 1% is taken as ln(100) time constants. The
  // common-mode run starts from a rail, farther from final than that, so this errs long.
  localparam real SETTLED = 0.01;
  localparam realtime BIAS_SETTLE_TYPICAL = 33.58;
  localparam realtime CM_SETTLE_TYPICAL = 322.0;

  real   tau_bias_ns = BIAS_SETTLE_TYPICAL / $ln(1.0 / SETTLED);
  real   tau_cm_ns = CM_SETTLE_TYPICAL / $ln(1.0 / SETTLED);
  real   bias_fraction, vcm_volts, out_cm_volts;
  string expected_slip = "";
  int    caught = 0;

  slice_settling settling (
      .bias_en,
      .ota_on,
      .hold,
      .tau_bias_ns,
      .tau_cm_ns,
      .bias_fraction,
      .vcm_volts,
      .out_cm_volts
  );

  // the comparison is written so that an unknown level fails it
  task automatic expect_settled(string what, real value, real final_value);
    real error;
    error = value - final_value;
    if (!(error * error <= (SETTLED * final_value) ** 2)) begin
      if (what == expected_slip) caught++;
      else
        fail($sformatf("%s %0.5f, outside 1%% of its final %0.5f", what, value, final_value));
    end
  endtask

  always @(posedge dut.cm_en) expect_settled("bias at the hold's opening", bias_fraction, 1.0);

  always @(posedge ready) begin
    expect_settled("bias at ready", bias_fraction, 1.0);
    if (ota_on === 1'b1)
      expect_settled("output common mode at ready", out_cm_volts,
                     settling.VCM_VOLTS + settling.CMFB_OFFSET_VOLTS);
  end

  // a closed hold on an idle slice would tie the shared BF nodes to its vcm
  always @(hold or ota_on) begin
    #1ps;
    if (hold !== 1'b0 && ota_on !== 1'b1) fail($sformatf("hold %b with ota_on %b", hold, ota_on));
  end

  task automatic expect_log(string name, string got, string want);
    if (got != want) fail($sformatf("%s changed at clocks [%s], expected [%s]", name, got, want));
  endtask

  task automatic expect_all(string bias, string ota, string hold_want, string cm, string ready_want);
    expect_log("bias_en", bias_log, bias);
    expect_log("ota_on", ota_log, ota);
    expect_log("hold", hold_log, hold_want);
    expect_log("cm_en", cm_log, cm);
    expect_log("ready", ready_log, ready_want);
  endtask

  task automatic clear_logs();
    bias_log = "";
    ota_log = "";
    hold_log = "";
    cm_log = "";
    ready_log = "";
  endtask

  task automatic wait_clock(int number);
    repeat (WATCHDOG_CLOCKS) begin
      if (clocks >= number) break;
      @(posedge clk);
    end
  endtask

  task automatic release_pd();
    clear_logs();
    clocks = 0;
    released_at = $realtime;
    ready_at = 0;
    pd = 1'b0;
  endtask

  // pd release a quarter period ahead of a rising edge
  task automatic wake(logic level);
    @(negedge clk);
    ota_en = level;
    #(PERIOD / 4) release_pd();
  endtask

  // ota_en change a quarter period ahead of rising edge number 'sampled'
  task automatic set_ota_en(logic level, int sampled);
    wait_clock(sampled - 1);
    @(negedge clk);
    #(PERIOD / 4);
    ota_en = level;
  endtask

  // a wake-up with ota_en at start, then one change sampled on edge first and, unless
  // second is 0, a change back sampled on edge second
  task automatic ota_en_case(string name, logic start, int first, int second, int last_clock,
                             string ota, string hold_want, string cm, string ready_want);
    scenario = name;
    wake(start);
    set_ota_en(~start, first);
    if (second != 0) set_ota_en(start, second);
    wait_clock(last_clock);
    expect_all(" +2", ota, hold_want, cm, ready_want);
    power_down();
  endtask

  // pd asserted after clock number at_clock of a wake-up with ota_en high, then a clean restart
  task automatic pd_case(string name, int at_clock, string bias, string ota, string hold_want,
                         string cm, string ready_want);
    scenario = name;
    wake(1'b1);
    wait_clock(at_clock);
    power_down();
    expect_all(bias, ota, hold_want, cm, ready_want);
    scenario = {"restart after ", name};
    wake(1'b1);
    wait_clock(40);
    expect_plain_high();
    expect_wakeup(31.0, 32.0);
    power_down();
  endtask

  // wake-up time in clock periods
  task automatic expect_wakeup(real least, real most);
    real periods;
    periods = (ready_at - released_at) / PERIOD;
    if (ready_at == 0 || periods < least || periods > most)
      fail($sformatf("pd release to ready took %0.3f clocks, expected %0.2f to %0.2f", periods,
                     least, most));
  endtask

  // pd asserted in the high half, away from any edge
  task automatic power_down();
    int moves;
    @(posedge clk);
    #(PERIOD / 8);
    pd = 1'b1;
    #1ps;
    if ({bias_en, ota_on, hold, ready, dut.cm_en} !== 5'b0)
      fail($sformatf("pd left (bias_en ota_on hold ready cm_en) at %b %b %b %b %b", bias_en, ota_on,
                     hold, ready, dut.cm_en));
    moves = gated_moves;
    repeat (4) @(posedge clk);
    if (gated_moves != moves) fail("gated clock moved in power-down");
    if ({bias_en, ota_on, hold, ready} !== 4'b0) fail("an output rose in power-down");
  endtask

  // the sequence from a start with ota_en high
  task automatic expect_plain_high();
    expect_all(" +2", " +3", " +3 -16", " +16", " +32");
  endtask

  // a wake-up with ota_en at start and, unless change is 0, a change sampled on edge change;
  // ready must be high at the end, so that its checks have run
  task automatic settled_wake(string name, logic start, int change);
    scenario = name;
    wake(start);
    if (change != 0) set_ota_en(~start, change);
    wait_clock(change + 40);
    if (ready !== 1'b1) fail("ready low at the end of the wake-up");
    power_down();
  endtask

  // pd asserted after clock at_clock of a wake-up with ota_en high, then a whole wake-up
  task automatic settled_restart(string point, string phase, int at_clock);
    scenario = {point, phase};
    wake(1'b1);
    wait_clock(at_clock);
    power_down();
    settled_wake({point, "restart after ", phase}, 1'b1, 0);
  endtask

  // every phase at one pair of time constants
  task automatic settling_point(real bias_ns, real cm_ns);
    string point;
    tau_bias_ns = bias_ns;
    tau_cm_ns = cm_ns;
    point = $sformatf("tau_bias %0.2f ns, tau_cm %0.2f ns: ", bias_ns, cm_ns);

    settled_wake({point, "ota_en high"}, 1'b1, 0);
    settled_wake({point, "ota_en low"}, 1'b0, 0);

    for (int start = 0; start < 2; start++) begin
      settled_wake({point, "ota_en change in the synchroniser"}, start[0], 2);
      settled_wake({point, "ota_en change in the bias window"}, start[0], 8);
      settled_wake({point, "ota_en change in the ready wait"}, start[0], 20);
      settled_wake({point, "ota_en change after ready"}, start[0], 40);
    end

    settled_restart(point, "pd in the synchroniser", 0);
    settled_restart(point, "pd in the bias window", 9);
    settled_restart(point, "pd in the ready wait", 24);
    settled_restart(point, "pd after ready", 40);
  endtask

  // A time constant beyond the longest must make the named check fail. That failure is the
  // self-test's pass, and its absence is counted as a failure.
  task automatic slip_test(string what, real bias_ns, real cm_ns);
    tau_bias_ns = bias_ns;
    tau_cm_ns = cm_ns;
    expected_slip = what;
    caught = 0;
    settled_wake($sformatf("self-test of the %s check", what), 1'b1, 0);
    expected_slip = "";
    if (caught == 0)
      fail($sformatf("%s passed at tau_bias %0.2f ns, tau_cm %0.2f ns, beyond the longest", what,
                     bias_ns, cm_ns));
    else
      $display("self-test passed: %s failed as expected at tau_bias %0.2f ns, tau_cm %0.2f ns",
               what, bias_ns, cm_ns);
  endtask

  // time constants from half the typical to the longest that the windows allow
  // bias_en to the hold's opening takes BIAS_CYCLES + 2 clocks and the hold's opening to ready
  // READY_CYCLES, each taken a clock short for the edges. The CMFB starts from the held level,
  // at most its offset and 1% of vcm away from final.
  task automatic settling_sweep();
    real bias_typical, cm_typical, bias_longest, cm_longest;
    real cm_final, release_step;
    bias_typical = tau_bias_ns;
    cm_typical = tau_cm_ns;
    cm_final = settling.VCM_VOLTS + settling.CMFB_OFFSET_VOLTS;
    release_step = settling.CMFB_OFFSET_VOLTS + SETTLED * settling.VCM_VOLTS;
    bias_longest = (dut.BIAS_CYCLES + 1) * PERIOD / $ln(1.0 / SETTLED);
    cm_longest = (dut.READY_CYCLES - 1) * PERIOD / $ln(release_step / (SETTLED * cm_final));
    $display("settling: tau_bias %0.2f to %0.2f ns, tau_cm %0.2f to %0.2f ns", bias_typical / 2,
             bias_longest, cm_typical / 2, cm_longest);

    scenario = "settling sweep";
    if (!(release_step > SETTLED * cm_final))
      fail("the release step lies inside the settled band, so no loop is too slow for the check");
    if (!(bias_longest > bias_typical && cm_longest > cm_typical))
      fail("the sequencer's windows are shorter than the typical settling");

    settling_point(bias_typical / 2, cm_typical / 2);
    settling_point(bias_typical, cm_typical);
    settling_point($sqrt(bias_typical * bias_longest), $sqrt(cm_typical * cm_longest));
    settling_point(bias_longest, cm_longest);

    slip_test("bias at the hold's opening", 1.5 * bias_longest, cm_typical);
    slip_test("output common mode at ready", bias_typical, 1.5 * cm_longest);
  endtask

  initial begin
    int moves;
    pd = 1'b1;
    ota_en = 1'bx;

    // reset test, synchroniser never clocked
    #1ps;
    if ({bias_en, ota_on, hold, ready} !== 4'b0)
      fail($sformatf("outputs %b %b %b %b at time zero", bias_en, ota_on, hold, ready));
    @(posedge clk);
    moves = gated_moves;
    repeat (10) @(posedge clk);
    ota_en = 1'b0;
    repeat (6) @(negedge clk) ota_en = ~ota_en;
    repeat (2) @(posedge clk);
    if (gated_moves != moves) fail("gated clock moved in power-down");
    if ({bias_en, ota_on, hold, ready} !== 4'b0) fail("an output rose in power-down");

    scenario = "release with ota_en low";
    wake(1'b0);
    wait_clock(40);
    expect_all(" +2", "", "", " +16", " +32");
    expect_wakeup(31.0, 32.0);
    power_down();

    scenario = "release with ota_en high";
    wake(1'b1);
    wait_clock(40);
    expect_plain_high();
    expect_wakeup(31.0, 32.0);
    power_down();

    // a change sampled on edge n is taken on edge n + 2, cm_en follows 13 edges
    // and ready 29 edges after the last one taken
    scenario = "ota_en rise before the first edge";
    wake(1'b0);
    #(PERIOD / 8) ota_en = 1'b1;
    wait_clock(40);
    expect_plain_high();
    power_down();

    ota_en_case("ota_en rise in the synchroniser", 1'b0, 2, 0, 40,
                " +4", " +4 -17", " +17", " +33");
    ota_en_case("ota_en fall in the synchroniser", 1'b1, 2, 0, 40,
                " +3 -4", " +3 -4", " +17", " +33");
    ota_en_case("ota_en changes in the bias window", 1'b1, 8, 12, 50,
                " +3 -10 +14", " +3 -10 +14 -27", " +27", " +43");
    ota_en_case("ota_en changes in the ready wait", 1'b1, 20, 30, 70,
                " +3 -22 +32", " +3 -16 +32 -45", " +16 -22 +45", " +61");
    ota_en_case("ota_en rise after ready", 1'b0, 40, 0, 80,
                " +42", " +42 -55", " +16 -42 +55", " +32 -42 +71");
    ota_en_case("ota_en fall after ready", 1'b1, 40, 0, 80,
                " +3 -42", " +3 -16", " +16 -42 +55", " +32 -42 +71");
    ota_en_case("ota_en high for one edge after ready", 1'b0, 40, 41, 80,
                " +42 -43", " +42 -43", " +16 -42 +56", " +32 -42 +72");

    scenario = "ota_en pulse between edges after ready";
    wake(1'b1);
    wait_clock(40);
    @(negedge clk);
    #(PERIOD / 8) ota_en = 1'b0;
    #(PERIOD / 8) ota_en = 1'b1;
    wait_clock(60);
    expect_plain_high();
    power_down();

    pd_case("pd in the bias window", 9, " +2 -10", " +3 -10", " +3 -10", "", "");
    pd_case("pd in the ready wait", 24, " +2 -25", " +3 -25", " +3 -16", " +16 -25", "");
    pd_case("pd after ready", 40, " +2 -41", " +3 -41", " +3 -16", " +16 -41", " +32 -41");

    scenario = "short pd pulse after ready";
    wake(1'b1);
    wait_clock(40);
    @(negedge clk);
    #(PERIOD / 8) pd = 1'b1;
    #1ps;
    if ({bias_en, ota_on, hold, ready} !== 4'b0) fail("short pd left an output high");
    #(PERIOD / 8) release_pd();
    wait_clock(40);
    expect_plain_high();
    expect_wakeup(31.0, 32.0);
    power_down();

    // a release in the high half clocks the synchroniser at once
    scenario = "release in the high half of the clock";
    @(posedge clk);
    #(PERIOD / 8) release_pd();
    wait_clock(40);
    expect_all(" +1", " +2", " +2 -15", " +15", " +31");
    expect_wakeup(30.5, 31.0);
    power_down();

    scenario = "release on a rising edge";
    @(posedge clk);
    #0 release_pd();
    wait_clock(40);
    expect_all(" +1", " +2", " +2 -15", " +15", " +31");
    expect_wakeup(30.99, 31.01);
    power_down();

    settling_sweep();
    report();
  end

  // a second sequencer whose pd is high from its declaration, with no edge and CLK running;
  // every output must read 0, none unknown, until its release after the tenth rising edge
  localparam int QUIET_EDGES = 10;
  logic quiet_pd = 1'b1;
  wire quiet_bias_en, quiet_ota_on, quiet_hold, quiet_ready;

  sequencer quiet (
      .pd     (quiet_pd),
      .clk,
      .ota_en (1'b1),
      .bias_en(quiet_bias_en),
      .ota_on (quiet_ota_on),
      .hold   (quiet_hold),
      .ready  (quiet_ready)
  );

  function automatic void expect_quiet_low(string when);
    if ({quiet_bias_en, quiet_ota_on, quiet_hold, quiet_ready} !== 4'b0)
      fail($sformatf("pd high from its declaration: (bias_en ota_on hold ready) %b %b %b %b %s",
                     quiet_bias_en, quiet_ota_on, quiet_hold, quiet_ready, when));
  endfunction

  always @(clk or quiet_pd) begin
    #1ps;
    expect_known("the sequencer with pd high from its declaration",
                 {quiet_bias_en, quiet_ota_on, quiet_hold, quiet_ready});
  end

  initial begin
    #1ns expect_quiet_low("at 1 ns");
    for (int edge_number = 1; edge_number <= QUIET_EDGES; edge_number++) begin
      @(posedge clk);
      #1ps expect_quiet_low($sformatf("after rising CLK edge %0d", edge_number));
      @(negedge clk);
      #1ps expect_quiet_low($sformatf("after falling CLK edge %0d", edge_number));
    end
    // release a quarter period ahead of the next rising edge
    #(PERIOD / 4) quiet_pd = 1'b0;
    #(PERIOD * 40);
    if ({quiet_bias_en, quiet_ota_on, quiet_hold, quiet_ready} !== 4'b1101)
      fail($sformatf("pd high from its declaration: (bias_en ota_on hold ready) %b %b %b %b %s",
                     quiet_bias_en, quiet_ota_on, quiet_hold, quiet_ready,
                     "40 clocks after release"));
  end

  initial begin
    #(PERIOD * WATCHDOG_CLOCKS * 2);
    fail("bench did not finish");
    report();
  end

endmodule
