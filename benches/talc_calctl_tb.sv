`timescale 1ns/1ps

module talc_calctl_tb;

  localparam realtime PERIOD = 2000.0;        // 500 kHz carrier
  localparam int LIMIT_CLOCKS = 1000;         // RSTN rising to CALDONE
  localparam int HOLD_CLOCKS = 50;            // checked after CALDONE
  localparam int OFFSET_UV = 500;             // comparator offset, favours the new reading
  localparam logic [31:0] RIPPLE_SIGN = 32'h6b1d_92c5;  // bit {side, code} set adds the ripple
  localparam int HELD_START_UV = 1_000_000_000;  // the sampling MIM before its first sample
  localparam int WAKING_CLOCKS = 40;           // chain reads wrong after PD falls
  localparam int RESUME_CLOCKS = 110;          // PD falling to CALDONE, on a finished code

  `include "talc_calctl_tables.svh"

  logic       carrier = 1'b0;
  logic       clk;
  logic       rstn = 1'b0;
  logic       calen = 1'b0;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic [3:0] ftrim = 4'd0;
  logic [3:0] code;
  logic       testp, testn, side, fast, sample, strobe, caldone;

  talc_calctl dut (.*);

  // The demodulator's clock NAND stops CLK low in power-down.
  always #(PERIOD / 2) carrier = !carrier;
  assign clk = carrier & !pd;

  // ANALOG EMULATION
  int corner;
  int sensor;
  int ripple_uv;
  int held_uv;
  int misuse;            // strobes and samples with no single test on, or an unknown code
  int largest_uv;        // largest reading of the case, in either direction
  realtime waking_until = 0;

  // After power-down the chain reads far too high until it has woken, so a logic that judges a code
  // then keeps it.
  function automatic int waking_uv();
    return $realtime < waking_until ? 3 * largest_uv : 0;
  endfunction

  function automatic int present_uv();
    int output_uv;       // OUTP - OUTN
    if ($isunknown({code, testp, testn, side}) || testp == testn) begin
      misuse++;
      return 0;
    end
    output_uv = testp ? reading_uv[corner][sensor][0][code] : -reading_uv[corner][sensor][1][code];
    return (side ? -output_uv : output_uv) + (RIPPLE_SIGN[{side, code}] ? ripple_uv : -ripple_uv) +
           waking_uv();
  endfunction

  always @(negedge clk)
    if (sample !== 1'b0)
      held_uv = present_uv();

  // The latch output holds the opposite answer until 1 us after the strobe rises, so a logic that
  // reads it early takes the wrong one.
  always @(posedge strobe) begin
    logic answer;
    answer = present_uv() + OFFSET_UV > held_uv;
    comp = !answer;
    #1000 comp = answer;
  end

  // CASES
  int failures = 0;
  int cases = 0;

  task automatic miss(input string what);
    failures++;
    $display("MISS %s", what);
  endtask

  function automatic bit lines_low();
    return {testp, testn, side, fast, sample, strobe} === 6'b0;
  endfunction

  task automatic restart(input logic enable);
    @(negedge clk);
    rstn = 1'b0;
    calen = enable;
    repeat (3) @(negedge clk);
    rstn = 1'b1;
  endtask

  task automatic await_caldone(output int clocks);
    clocks = 0;
    while (caldone !== 1'b1 && clocks <= LIMIT_CLOCKS + 100) begin
      @(posedge clk);
      #1 clocks++;
    end
  endtask

  // CALDONE within the limit, counted from the case's own start, then the read-out judged
  task automatic finish(input string name, input int already = 0);
    int clocks;
    await_caldone(clocks);
    clocks += already;
    if (caldone === 1'b1)
      judge(name, clocks);
    else
      miss($sformatf("%s: no CALDONE within %0d clocks", name, clocks));
  endtask

  // read-out after CALDONE
  task automatic judge(input string name, input int clocks);
    int best, chosen, faults;
    logic [3:0] found;

    found = code;
    faults = 0;
    repeat (HOLD_CLOCKS) begin
      @(negedge clk);
      if (code !== found || caldone !== 1'b1 || !lines_low())
        faults++;
    end

    best = sensitivity_nv[corner][0];
    for (int c = 1; c < 16; c++)
      if (sensitivity_nv[corner][c] > best)
        best = sensitivity_nv[corner][c];
    chosen = $isunknown(found) ? 0 : sensitivity_nv[corner][found];

    $display("%s: code %0d, sensitivity %.3f of the best, CALDONE after %0d clocks",
             name, found, real'(chosen) / best, clocks);
    if ($isunknown(found) || 100 * chosen < 95 * best)
      miss($sformatf("%s: code %0d gives %0d nV/fF against %0d", name, found, chosen, best));
    if (clocks > LIMIT_CLOCKS)
      miss($sformatf("%s: CALDONE after %0d clocks", name, clocks));
    if (faults != 0)
      miss($sformatf("%s: code, CALDONE or control lines moved on %0d clocks after CALDONE", name, faults));
    if (misuse != 0)
      miss($sformatf("%s: %0d strobes or samples without exactly one test on", name, misuse));
  endtask

  task automatic prepare(input int which_corner, input int which_sensor, output string name);
    corner = which_corner;
    sensor = which_sensor;
    name = $sformatf("%s at %0d fF", corner_name[corner], sensor_ff[sensor]);
    largest_uv = 0;
    for (int s = 0; s < 2; s++)
      for (int c = 0; c < 16; c++)
        if ($abs(reading_uv[corner][sensor][s][c]) > largest_uv)
          largest_uv = $abs(reading_uv[corner][sensor][s][c]);
    ripple_uv = largest_uv / 200;
    held_uv = HELD_START_UV;
    misuse = 0;
    cases++;
  endtask

  task automatic calibrate(input int which_corner, input int which_sensor);
    string name;
    prepare(which_corner, which_sensor, name);
    ftrim = 4'd10;
    restart(1'b1);
    finish(name);
  endtask

  // the user's code and idle lines while CALEN is low, for the given number of clocks
  task automatic idle_while_low(input int clocks, inout int faults);
    repeat (clocks) begin
      @(negedge clk);
      if (code !== ftrim || caldone !== 1'b0 || !lines_low())
        faults++;
    end
  endtask

  // CALEN low from reset: the user's code, nothing else; CALEN rising then starts a calibration
  task automatic user_code();
    string name;
    int faults = 0;
    prepare(0, 0, name);
    restart(1'b0);
    for (int value = 0; value < 16; value++) begin
      @(negedge clk);
      ftrim = value[3:0];
      #1;
      if (code !== ftrim || caldone !== 1'b0 || !lines_low())
        faults++;
    end
    idle_while_low(LIMIT_CLOCKS + 100, faults);
    if (faults != 0)
      miss($sformatf("CALEN low: %0d checks of the user's code or idle lines failed", faults));
    calen = 1'b1;
    finish({"CALEN rising after reset, ", name});
  endtask

  // CALEN falling mid-scan: the user's code and idle lines at once and while it stays low; a
  // calibration when it returns
  task automatic abort();
    string name;
    int faults = 0;
    prepare(1, 3, name);
    ftrim = 4'd3;
    restart(1'b1);
    repeat (10) @(posedge strobe);
    @(negedge clk);
    calen = 1'b0;
    #1;
    if (code !== ftrim || caldone !== 1'b0 || !lines_low())
      faults++;
    idle_while_low(LIMIT_CLOCKS + 100, faults);
    if (faults != 0)
      miss($sformatf("CALEN falling mid-scan: %0d checks of the user's code or idle lines failed", faults));
    held_uv = HELD_START_UV;
    calen = 1'b1;
    finish({"CALEN back after an abort, ", name});
  endtask

  // CALEN dropped for 10 clocks in the SNSP pass at code 14, then raised again
  task automatic calen_blink();
    string name;
    prepare(2, 1, name);
    ftrim = 4'd12;
    restart(1'b1);
    wait (code == 4'd14 && testp === 1'b1);
    @(negedge clk);
    calen = 1'b0;
    repeat (10) @(negedge clk);
    calen = 1'b1;
    finish({"CALEN dropped and raised mid-scan, ", name});
  endtask

  // CALEN low then high after CALDONE: CALDONE low until a new calibration ends
  task automatic calen_after_done();
    string name;
    int clocks, faults = 0;
    prepare(3, 2, name);
    ftrim = 4'd1;
    restart(1'b1);
    await_caldone(clocks);
    @(negedge clk);
    calen = 1'b0;
    idle_while_low(20, faults);
    calen = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1;
      if (caldone !== 1'b0)
        faults++;
    end
    if (faults != 0)
      miss($sformatf("CALEN low and high after CALDONE: %0d checks of the code, CALDONE or lines failed", faults));
    finish({"CALEN low and high after CALDONE, ", name}, 20);
  endtask

  // power-down with the clock stopped: lines and CALDONE low at once and throughout
  task automatic power_down(input realtime length, inout int faults);
    logic [3:0] held;
    pd = 1'b1;
    #1;
    held = code;
    if (caldone !== 1'b0 || !lines_low())
      faults++;
    repeat (10) begin
      #(length / 10);
      if (caldone !== 1'b0 || !lines_low() || code !== held)
        faults++;
    end
    pd = 1'b0;
    waking_until = $realtime + WAKING_CLOCKS * PERIOD;
  endtask

  // PD pulsed early in the SNSP pass: the scan starts again after wake-up
  task automatic pd_mid_scan();
    string name;
    int faults = 0;
    prepare(0, 1, name);
    ftrim = 4'd0;
    restart(1'b1);
    repeat (3) @(posedge strobe);
    @(negedge carrier);
    power_down(40_000.0, faults);
    if (faults != 0)
      miss($sformatf("PD mid-scan: %0d checks of CALDONE, the code or lines failed", faults));
    finish({"PD pulsed mid-scan, ", name});
  endtask

  // PD pulsed after CALDONE: the same code, CALDONE low through PD and the wake count
  task automatic pd_after_done();
    string name;
    int clocks, faults = 0;
    logic [3:0] found;
    prepare(4, 0, name);
    ftrim = 4'd15;
    restart(1'b1);
    await_caldone(clocks);
    repeat (5) @(negedge clk);
    found = code;
    @(negedge carrier);
    power_down(40_000.0, faults);
    clocks = 0;
    while (caldone !== 1'b1 && clocks <= LIMIT_CLOCKS) begin
      @(posedge clk);
      #1 clocks++;
      if (code !== found || !lines_low())
        faults++;
    end
    $display("PD pulsed after CALDONE, %s: CALDONE again after %0d clocks", name, clocks);
    if (clocks < WAKING_CLOCKS || clocks > RESUME_CLOCKS)
      miss($sformatf("PD after CALDONE: CALDONE again after %0d clocks, expected %0d to %0d",
                     clocks, WAKING_CLOCKS, RESUME_CLOCKS));
    if (faults != 0 || code !== found)
      miss($sformatf("PD after CALDONE: the code moved from %0d or a line rose, on %0d clocks", found, faults));
    judge({"PD pulsed after CALDONE, ", name}, clocks);
  endtask

  initial begin
    load_tables();
    for (int c = 0; c < CORNER_COUNT; c++)
      for (int s = 0; s < SENSOR_COUNT; s++)
        calibrate(c, s);
    user_code();
    abort();
    calen_blink();
    calen_after_done();
    pd_mid_scan();
    pd_after_done();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  initial begin
    #(PERIOD * 100_000);
    $fatal(1, "talc_calctl_tb ran past 100000 clocks");
  end

endmodule
