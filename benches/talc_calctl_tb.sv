`timescale 1ns/1ps

module talc_calctl_tb;

  localparam realtime PERIOD = 2000.0;        // 500 kHz carrier
  localparam int LIMIT_CLOCKS = 1000;         // RSTN rising to CALDONE
  localparam int HOLD_CLOCKS = 50;            // checked after CALDONE
  localparam int OFFSET_UV = 500;             // comparator offset, favours the new reading
  localparam logic [31:0] RIPPLE_SIGN = 32'h6b1d_92c5;  // bit {side, code} set adds the ripple
  localparam int HELD_START_UV = 1_000_000_000;  // the sampling MIM before its first sample

  `include "talc_calctl_tables.svh"

  logic       clk = 1'b0;
  logic       rstn = 1'b0;
  logic       calen = 1'b0;
  logic       comp = 1'b0;
  logic [3:0] ftrim = 4'd0;
  logic [3:0] code;
  logic       testp, testn, side, fast, sample, strobe, caldone;

  talc_calctl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // ANALOG EMULATION
  int corner;
  int sensor;
  int ripple_uv;
  int held_uv;
  int misuse;            // strobes and samples with no single test on, or an unknown code

  function automatic int present_uv();
    int output_uv;       // OUTP - OUTN
    if ($isunknown({code, testp, testn, side}) || testp == testn) begin
      misuse++;
      return 0;
    end
    output_uv = testp ? reading_uv[corner][sensor][0][code] : -reading_uv[corner][sensor][1][code];
    return (side ? -output_uv : output_uv) + (RIPPLE_SIGN[{side, code}] ? ripple_uv : -ripple_uv);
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

  task automatic calibrate(input int which_corner, input int which_sensor);
    string name;
    int clocks, largest;

    corner = which_corner;
    sensor = which_sensor;
    name = $sformatf("%s at %0d fF", corner_name[corner], sensor_ff[sensor]);
    largest = 0;
    for (int s = 0; s < 2; s++)
      for (int c = 0; c < 16; c++)
        if ($abs(reading_uv[corner][sensor][s][c]) > largest)
          largest = $abs(reading_uv[corner][sensor][s][c]);
    ripple_uv = largest / 200;
    held_uv = HELD_START_UV;
    misuse = 0;
    ftrim = 4'd10;
    cases++;

    restart(1'b1);
    await_caldone(clocks);
    if (caldone === 1'b1)
      judge(name, clocks);
    else
      miss($sformatf("%s: no CALDONE within %0d clocks", name, clocks));
  endtask

  // CALEN rising without a reset starts nothing: count the clocks that show otherwise
  task automatic idle_after_calen(inout int faults);
    repeat (LIMIT_CLOCKS + 100) begin
      @(negedge clk);
      if (caldone !== 1'b0 || !lines_low())
        faults++;
    end
  endtask

  // CALEN low from reset: the user's code, nothing else, and no calibration when CALEN rises later
  task automatic user_code();
    int faults = 0;
    cases++;
    restart(1'b0);
    for (int value = 0; value < 16; value++) begin
      @(negedge clk);
      ftrim = value[3:0];
      #1;
      if (code !== ftrim || caldone !== 1'b0 || !lines_low())
        faults++;
    end
    @(negedge clk);
    calen = 1'b1;
    idle_after_calen(faults);
    if (faults != 0)
      miss($sformatf("CALEN low: %0d checks of the user's code or idle lines failed", faults));
  endtask

  // CALEN falling mid-scan: the user's code and idle lines at once, idle after CALEN returns
  task automatic abort();
    int faults = 0;
    corner = 0;
    sensor = 0;
    ripple_uv = 0;
    held_uv = HELD_START_UV;
    ftrim = 4'd3;
    cases++;
    restart(1'b1);
    repeat (10) @(posedge strobe);
    @(negedge clk);
    calen = 1'b0;
    #1;
    if (code !== ftrim || caldone !== 1'b0 || !lines_low())
      faults++;
    repeat (5) @(negedge clk);
    calen = 1'b1;
    idle_after_calen(faults);
    if (faults != 0)
      miss($sformatf("CALEN falling mid-scan: %0d checks of the user's code or idle lines failed", faults));
  endtask

  initial begin
    load_tables();
    for (int c = 0; c < CORNER_COUNT; c++)
      for (int s = 0; s < SENSOR_COUNT; s++)
        calibrate(c, s);
    user_code();
    abort();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  initial begin
    #(PERIOD * 100_000);
    $fatal(1, "talc_calctl_tb ran past 100000 clocks");
  end

endmodule
