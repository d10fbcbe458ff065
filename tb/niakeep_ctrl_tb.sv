// Self-checking testbench of the controller around a cycle model of the macro's analog side.
`timescale 1ns / 1ps

module niakeep_ctrl_tb;

  logic        clk = 1'b0, clock_on = 1'b1;
  logic        rst_n = 1'b0, cs = 1'b0, we = 1'b0, cal = 1'b0, sleep = 1'b0, cmp = 1'b0, timer_done = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0, dout = '0;

  logic        acc, wr, cansel, hold, iso, pgh_en, psw_en, reg_en, dis_en, timer_run, skew_en;
  logic        ready, sleep_ack, cal_done, cal_fail;
  logic [3:0]  ra;
  logic [15:0] wd;
  logic [4:0]  dc, code;

  niakeep_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .CS(cs), .WE(we), .CAL(cal), .SLEEP(sleep), .CMP(cmp), .TIMER_DONE(timer_done),
    .ADDR(addr), .DIN(din), .DOUT(dout),
    .ACC(acc), .WR(wr), .CANSEL(cansel), .RA(ra), .WD(wd), .HOLD(hold), .ISO(iso),
    .PGH_EN(pgh_en), .PSW_EN(psw_en), .REG_EN(reg_en), .DIS_EN(dis_en), .TIMER_RUN(timer_run),
    .SKEW_EN(skew_en),
    .DC(dc), .CODE(code), .READY(ready), .SLEEP_ACK(sleep_ack), .CAL_DONE(cal_done), .CAL_FAIL(cal_fail)
  );

  wire [87:0] outputs = {acc, wr, cansel, ra, wd, hold, iso, pgh_en, psw_en, reg_en, dis_en, timer_run,
                         skew_en, dc, code, ready, sleep_ack, cal_done, cal_fail};

  // GATED CLOCK
  // The clock stops high while CLK_REQ is low, as the chip around the macro may do.
  wire clk_req = !((timer_run && !timer_done && (skew_en || sleep)) || (sleep && sleep_ack));
  always #10 if (clock_on && (clk_req || !clk)) clk = ~clk;

  int failures = 0;
  int reset_unknowns = 0;
  int cycle = 0;
  realtime last_rise = 0;

  always @(posedge clk) begin
    cycle++;
    last_rise = $realtime;
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  // ANALOG SIDE
  int  timer_ns = 8000;            // hold timer length
  int  cmp_ns = 2000;              // DIS_EN to the comparator trip
  bit  cmp_dead = 1'b0;
  int  canary_floor = 9;           // lowest code at which every canary keeps its weak value
  int  canary_hole = -1;           // a code that fails although codes below it pass
  int  array_floor = 4;            // lowest code at which the data array keeps its contents
  logic [15:0] canary = '0;
  logic [15:0] words [16];
  logic [4:0]  hold_code;

  // The regulator latches its trip until DIS_EN falls. A hold cut short by reset must not let its trip or its
  // timer end reach the next hold, so each start is numbered.
  int discharge_starts = 0, timer_starts = 0;

  task automatic trip_after(input int start);
    #(cmp_ns);
    if (dis_en && !cmp_dead && start == discharge_starts) cmp = 1'b1;
  endtask

  task automatic timer_after(input int start);
    #(timer_ns);
    if (timer_run && start == timer_starts) timer_done = 1'b1;
  endtask

  always @(posedge dis_en) begin
    discharge_starts++;
    fork trip_after(discharge_starts); join_none
  end
  always @(negedge dis_en) cmp = 1'b0;

  always @(posedge timer_run) begin
    timer_starts++;
    fork timer_after(timer_starts); join_none
  end
  always @(negedge timer_run) timer_done = 1'b0;

  int timed_edges = 0;
  always @(posedge clk) if (timer_run && !timer_done) timed_edges++;

  // The canaries and the words are judged at the code that the regulator settles to.
  always @(negedge dis_en) if (rst_n) begin
    hold_code = dc;
    if (hold_code < canary_floor || hold_code == canary_hole) canary = '0;
    if (hold_code < array_floor)
      foreach (words[i]) words[i] = ~words[i];
  end

  // Writes and reads take place while CLK is low, and DOUT keeps its value until the next read.
  always @(negedge clk) if (acc && !hold) begin
    if (wr) begin
      if (cansel) canary = wd;
      else        words[ra] = wd;
    end else begin
      dout = cansel ? canary : words[ra];
    end
  end

  always @(posedge iso) dout = '0;

  // OUTPUT TIMING
  // Outputs change only at CLK rising, except for the asynchronous reset.
  always @(outputs) if (rst_n && $realtime != last_rise)
    check(1'b0, "output changed away from CLK rising");

  // PIN SEQUENCES
  `define WAIT_FOR(signal, limit, what) \
    for (int count = 0; signal !== 1'b1 && count < limit; count++) begin @(posedge clk); #1; end \
    #1 check(signal === 1'b1, {what, " never came"});

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic count_unknowns();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) reset_unknowns++;
  endtask

  task automatic write_word(input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    cs = 1'b1; we = 1'b1; addr = word; din = data;
    @(negedge clk);
    cs = 1'b0; we = 1'b0;
  endtask

  task automatic read_word(input logic [3:0] word, input logic [15:0] data, input string what);
    @(negedge clk);
    cs = 1'b1; we = 1'b0; addr = word;
    @(posedge clk);
    #1 check(acc && !wr && !cansel && ra == word, {what, ": read request taken"});
    @(negedge clk);
    cs = 1'b0;
    @(posedge clk);
    check(dout === data, $sformatf("%s: word %0d reads %h, expected %h", what, word, dout, data));
  endtask

  int calibration_cycles;
  realtime skew_on_at;
  realtime withdrawn_at;

  // Runs one calibration and checks its code, its flags and the codes of its trials.
  task automatic calibrate(input int expected_code, input bit expected_fail, input string expected_trials,
                           input string what, input bit keep_cal = 1'b0);
    string trials = "";
    @(negedge clk) cal = 1'b1;
    calibration_cycles = cycle;
    `WAIT_FOR(skew_en, 4, {what, ": calibration start"});
    skew_on_at = $realtime;
    @(posedge dis_en);
    check($realtime - skew_on_at >= timer_ns, {what, ": first trial before the skew bias has settled"});
    trials = $sformatf(" %0d", dc);
    check(skew_en && !ready && hold && iso && !pgh_en && reg_en && !psw_en && timer_run,
          {what, ": first trial hold state"});
    fork
      begin
        `WAIT_FOR(cal_done, 4000, {what, ": CAL_DONE"});
      end
      begin
        forever begin
          @(posedge dis_en);
          trials = {trials, $sformatf(" %0d", dc)};
          check(skew_en && !ready && hold && iso && !pgh_en && reg_en && !psw_en && timer_run,
                {what, ": trial hold state"});
        end
      end
    join_any
    disable fork;
    calibration_cycles = cycle - calibration_cycles;
    $display("%s: %0d clocked cycles", what, calibration_cycles);
    if (!keep_cal) @(negedge clk) cal = 1'b0;
    check(code == expected_code, $sformatf("%s: CODE %0d, expected %0d", what, code, expected_code));
    check(cal_fail == expected_fail, $sformatf("%s: CAL_FAIL %0b", what, cal_fail));
    check(trials == expected_trials, $sformatf("%s: trials%s, expected%s", what, trials, expected_trials));
    cycles(2);
    check(ready && !skew_en && psw_en && pgh_en && !hold && !iso && !reg_en && dc == code,
          {what, ": active mode after calibration"});
  endtask

  // Measures the hold entry and restore against the cycle table of the sequencer.
  int mark_reg, mark_dis, mark_settled, mark_ack, mark_pgh, mark_psw, mark_release, mark_ready;
  always @(posedge reg_en)  mark_reg = cycle;
  always @(posedge dis_en)  mark_dis = cycle;
  always @(negedge dis_en)  mark_settled = cycle;
  always @(posedge sleep_ack) mark_ack = cycle;
  always @(posedge pgh_en)  mark_pgh = cycle;
  always @(posedge psw_en)  mark_psw = cycle;
  always @(negedge hold)    mark_release = cycle;
  always @(posedge ready)   mark_ready = cycle;

  // RESTORE ORDER
  // Checked after every CLK rising edge and after reset, against the counts of edges that PGH_EN and PSW_EN
  // have been on and HOLD and ISO have been off.
  int  pgh_on = 0, psw_on = 0, released = 0;
  bit  watching = 1'b0;
  logic psw_before = 1'b0, hold_before = 1'b1, iso_before = 1'b1, ready_before = 1'b0;

  task automatic check_order(input bit clocked);
    if (pgh_en !== 1'b1) pgh_on = 0;
    if (psw_en !== 1'b1) psw_on = 0;
    if (hold !== 1'b0 || iso !== 1'b0) released = 0;
    check(psw_en || reg_en, "array neither switched nor regulated");
    check(pgh_en || hold && iso, "periphery off without HOLD and ISO");
    if (psw_en === 1'b1 && psw_before !== 1'b1)
      check(pgh_en && pgh_on >= dut.VDDP_WAIT, $sformatf("PSW_EN on %0d cycles after PGH_EN", pgh_on));
    if (hold === 1'b0 && hold_before !== 1'b0 || iso === 1'b0 && iso_before !== 1'b0)
      check(psw_en && psw_on >= dut.VDDAR_WAIT, $sformatf("HOLD or ISO off %0d cycles after PSW_EN", psw_on));
    if (ready === 1'b1 && ready_before !== 1'b1)
      check(pgh_en && psw_en && !reg_en && released >= 1, "READY before the restore has ended");
    {psw_before, hold_before, iso_before, ready_before} = {psw_en, hold, iso, ready};
    if (clocked) begin
      if (pgh_en === 1'b1) pgh_on++;
      if (psw_en === 1'b1) psw_on++;
      if (hold === 1'b0 && iso === 1'b0) released++;
    end
  endtask

  always @(posedge clk) if (watching) #1 check_order(1'b1);
  always @(negedge rst_n) if (watching) #1 check_order(1'b0);

  // RESET
  // The reset synchroniser has two stages, and PGH_EN turns on at the edge after it releases.
  localparam int SYNC_STAGES = 2;

  function automatic bit reset_state();
    return hold && iso && !pgh_en && !psw_en && reg_en && !dis_en && !timer_run && !skew_en && !acc && !wr &&
           !cansel && !ready && !sleep_ack && !cal_done && !cal_fail && dc == 5'd31 && code == 5'd31;
  endfunction

  task automatic hold_reset(input int count, input string what);
    repeat (count) begin
      @(posedge clk);
      #1 count_unknowns();
      check(reset_state(), {what, ": sleep state under reset"});
    end
  endtask

  task automatic release_reset(input string what);
    int released_at, expected, reset_cycles;
    expected = SYNC_STAGES + 1 + dut.VDDP_WAIT + dut.VDDAR_WAIT + 1;
    @(negedge clk) rst_n = 1'b1;
    released_at = cycle;
    for (int count = 0; ready !== 1'b1 && count < expected + 10; count++) begin
      @(posedge clk);
      #1 count_unknowns();
    end
    check(ready === 1'b1, {what, ": READY never came"});
    reset_cycles = mark_ready - released_at;
    $display("%s: READY %0d clocked cycles after reset release", what, reset_cycles);
    check(mark_pgh - released_at == SYNC_STAGES + 1,
          $sformatf("%s: PGH_EN on %0d cycles after release", what, mark_pgh - released_at));
    check(mark_psw - mark_pgh == dut.VDDP_WAIT, $sformatf("%s: VDDP wait %0d cycles", what, mark_psw - mark_pgh));
    check(mark_release - mark_psw == dut.VDDAR_WAIT,
          $sformatf("%s: VDDAR wait %0d cycles", what, mark_release - mark_psw));
    check(mark_ready - mark_release == 1, {what, ": READY one cycle after release"});
    check(reset_cycles == expected,
          $sformatf("%s: %0d cycles to READY, expected %0d", what, reset_cycles, expected));
    check(ready && pgh_en && psw_en && !reg_en && !hold && !iso && code == 5'd31 && dc == 5'd31 && !cal_done &&
          !cal_fail && !sleep_ack, {what, ": active mode after reset"});
  endtask

  // SEQUENCES
  initial begin
    cycles(2);
    #1 count_unknowns();
    check(reset_state(), "reset state");
    watching = 1'b1;
    hold_reset(2, "power-on reset");

    // RESET RELEASE
    release_reset("power-on reset");

    // ACCESS
    write_word(4'd3, 16'hA5C3);
    write_word(4'd12, 16'h0FF0);
    read_word(4'd3, 16'hA5C3, "access");
    read_word(4'd12, 16'h0FF0, "access");

    // SLEEP BEFORE CALIBRATION
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK");
    check(hold_code == 5'd31 && !cal_fail, "sleep before calibration holds at code 31");
    check(mark_dis - mark_reg == dut.BIAS_WAIT, $sformatf("regulator bias wait %0d cycles", mark_dis - mark_reg));
    check(mark_ack == mark_settled, "SLEEP_ACK with the end of the timed hold");
    check(timed_edges == 0, $sformatf("%0d CLK edges while the hold timer ran", timed_edges));
    check(!clk_req, "CLK_REQ low in sleep");
    #3000 sleep = 1'b0;
    `WAIT_FOR(ready, 100, "READY after wake");
    check(mark_psw - mark_pgh == dut.VDDP_WAIT, $sformatf("VDDP wait %0d cycles", mark_psw - mark_pgh));
    check(mark_release - mark_psw == dut.VDDAR_WAIT, $sformatf("VDDAR wait %0d cycles", mark_release - mark_psw));
    check(mark_ready - mark_release == 1, "READY one cycle after release");
    read_word(4'd3, 16'hA5C3, "after sleep");

    // CALIBRATION
    calibrate(10, 1'b0, " 15 7 11 9 8 10", "search to 9", 1'b1);
    check(mark_pgh == mark_settled, "restore starts with the end of the timed hold");
    check(calibration_cycles <= 260, $sformatf("calibration took %0d clocked cycles", calibration_cycles));
    cycles(20);
    check(!skew_en && cal_done && ready, "CAL held high starts no second calibration");
    @(negedge clk) cal = 1'b0;

    canary_floor = 0;
    calibrate(1, 1'b0, " 15 7 3 1 0 1", "every code passes");
    canary_floor = 31;
    calibrate(31, 1'b1, " 15 23 27 29 30", "only code 31 passes");
    canary_floor = 30;
    calibrate(31, 1'b0, " 15 23 27 29 30 31", "code 30 passes");
    canary_floor = 9;
    canary_hole = 10;
    calibrate(31, 1'b1, " 15 7 11 9 8 10", "confirmation fails");
    canary_hole = -1;

    // NO TRIP BEFORE THE TIMER ENDS
    cmp_dead = 1'b1;
    calibrate(31, 1'b1, " 15", "comparator never trips");
    cmp_dead = 1'b0;
    calibrate(10, 1'b0, " 15 7 11 9 8 10", "calibration after a missed trip");

    // A CALIBRATION WITH A SHORT TIMER
    timer_ns = 600;
    cmp_ns = 300;
    calibrate(10, 1'b0, " 15 7 11 9 8 10", "short hold timer");
    timer_ns = 8000;
    cmp_ns = 2000;

    // SLEEP WITH THE CLOCK STOPPED BY THE CHIP
    write_word(4'd7, 16'h3C3C);
    write_word(4'd12, 16'h0FF0);
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK");
    check(hold_code == 5'd10 && dc == 5'd10 && hold && iso && !pgh_en && !psw_en && reg_en && !dis_en,
          "sleep at the calibrated code");
    check(dout == 16'h0000, "DOUT clamped in sleep");
    clock_on = 1'b0;
    #5000;
    sleep = 1'b0;
    #15 clock_on = 1'b1;
    `WAIT_FOR(ready, 100, "READY after a stopped clock");
    read_word(4'd7, 16'h3C3C, "after a stopped clock");
    read_word(4'd12, 16'h0FF0, "after a stopped clock");

    // FIRST READ AFTER WAKE
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK");
    #2000;
    sleep = 1'b0;
    cs = 1'b1; we = 1'b0; addr = 4'd7;
    `WAIT_FOR(ready, 100, "READY");
    @(posedge clk);
    #1 check(acc && ra == 4'd7, "first read taken on the cycle after READY");
    @(negedge clk) cs = 1'b0;
    @(posedge clk);
    check(dout === 16'h3C3C, "first read after wake");

    // SLEEP WITHDRAWN DURING HOLD ENTRY
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(timer_run, 20, "TIMER_RUN");
    #1000 sleep = 1'b0;
    withdrawn_at = $realtime;
    `WAIT_FOR(ready, 100, "READY after a withdrawn sleep");
    check(mark_ack < mark_reg, "no SLEEP_ACK for a withdrawn sleep");
    check(mark_pgh == mark_settled, "restore starts as DIS_EN falls for a withdrawn sleep");
    check($realtime - withdrawn_at < 700, $sformatf("READY %0t after a withdrawn sleep", $realtime - withdrawn_at));
    read_word(4'd12, 16'h0FF0, "after a withdrawn sleep");

    // SLEEP WITHDRAWN DURING THE BIAS WAIT
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(reg_en, 4, "REG_EN");
    @(negedge clk) sleep = 1'b0;
    `WAIT_FOR(ready, 1000, "READY after sleep withdrawn in the bias wait");
    check(mark_ack < mark_reg, "no SLEEP_ACK for sleep withdrawn in the bias wait");

    // NO TRIP IN SLEEP
    cmp_dead = 1'b1;
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK after a missed trip");
    check(cal_fail && code == 5'd10, "a missed trip in sleep raises CAL_FAIL and keeps CODE");
    #1000 sleep = 1'b0;
    `WAIT_FOR(ready, 100, "READY");
    cmp_dead = 1'b0;

    // SLEEP DURING CALIBRATION
    @(negedge clk) cal = 1'b1;
    cycles(60);
    @(negedge clk) sleep = 1'b1;
    check(!cal_done, "SLEEP raised while calibrating");
    while (!cal_done) begin
      @(posedge clk);
      #1 check(!sleep_ack, "SLEEP_ACK during calibration");
    end
    check(code == 5'd10 && !cal_fail, "calibration finished under SLEEP");
    @(negedge clk) cal = 1'b0;
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK after calibration");

    // CALIBRATION REQUESTED IN SLEEP
    #100 cal = 1'b1;
    #1000;
    check(sleep_ack && !skew_en && cal_done, "CAL waits for wake");
    sleep = 1'b0;
    `WAIT_FOR(skew_en, 200, "calibration after wake");
    check(!cal_done, "CAL_DONE cleared when calibration starts");
    `WAIT_FOR(cal_done, 4000, "CAL_DONE after wake");
    check(code == 5'd10 && !cal_fail, "calibration after wake");
    @(negedge clk) cal = 1'b0;

    // RESET IN A TRIAL HOLD
    // Reset comes in the second trial's timed part, while the chip has stopped CLK.
    @(negedge clk) cal = 1'b1;
    @(posedge dis_en);
    @(posedge dis_en);
    #3000 check(!clk_req && hold && !psw_en && !pgh_en, "second trial holds with CLK stopped");
    rst_n = 1'b0;
    #1 count_unknowns();
    check(reset_state(), "reset in a trial hold");
    cal = 1'b0;
    hold_reset(3, "reset in a trial hold");
    release_reset("reset in a trial hold");
    calibrate(10, 1'b0, " 15 7 11 9 8 10", "calibration after a reset");

    // RESET IN SLEEP
    write_word(4'd5, 16'h5AA5);
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK");
    clock_on = 1'b0;
    #2000 rst_n = 1'b0;
    #1 count_unknowns();
    check(reset_state(), "reset in sleep");
    sleep = 1'b0;
    #15 clock_on = 1'b1;
    hold_reset(3, "reset in sleep");
    release_reset("reset in sleep");
    read_word(4'd5, 16'h5AA5, "after a reset in sleep");
    read_word(4'd7, 16'h3C3C, "after a reset in sleep");

    // SLEEP HELD THROUGH A RESET
    // The macro restores and then enters sleep again, at the reset code.
    @(negedge clk) sleep = 1'b1;
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK");
    #1000 rst_n = 1'b0;
    #1 count_unknowns();
    check(reset_state(), "reset with SLEEP held");
    hold_reset(3, "reset with SLEEP held");
    release_reset("reset with SLEEP held");
    `WAIT_FOR(sleep_ack, 100, "SLEEP_ACK after reset");
    check(hold_code == 5'd31 && !cal_fail, "sleep after reset holds at code 31");
    #1000 sleep = 1'b0;
    `WAIT_FOR(ready, 100, "READY");
    read_word(4'd5, 16'h5AA5, "after sleep held through a reset");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL: testbench did not finish");
    $display("failures = %0d", failures + 1);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
