`timescale 1ns/1ps

module talc_calctl_reset_tb;

  localparam realtime PERIOD = 2000.0;  // 500 kHz carrier

  logic       clk = 1'b0;
  logic       rstn;          // driven at time 0, so the reset has an edge
  logic       calen = 1'b1;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic [3:0] ftrim = 4'b0101;
  logic [3:0] code;
  logic       testp, testn, side, fast, sample, strobe, caldone;

  talc_calctl dut (.*);

  int unknown = 0;
  int checks = 0;
  int strobes = 0;

  task automatic check();
    logic [10:0] outputs;
    outputs = {code, testp, testn, side, fast, sample, strobe, caldone};
    checks++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown++;
  endtask

  always @(posedge strobe) begin
    strobes++;
    comp = strobes % 3 == 0;
  end

  initial begin
    // reset before the clock starts
    rstn = 1'b0;
    #10 check();
    #(PERIOD) check();

    // reset with the clock running
    fork
      forever #(PERIOD / 2) clk = !clk;
    join_none
    repeat (5) begin
      @(negedge clk);
      check();
    end

    // release with CALEN low
    calen = 1'b0;
    @(negedge clk);
    rstn = 1'b1;
    repeat (200) begin
      @(negedge clk);
      check();
    end

    // release with CALEN high, through the scan to CALDONE
    rstn = 1'b0;
    #1 check();
    calen = 1'b1;
    @(negedge clk);
    rstn = 1'b1;
    repeat (1000) begin
      @(negedge clk);
      check();
      #(PERIOD / 4) check();
    end
    if (caldone !== 1'b1)
      $fatal(1, "talc_calctl_reset_tb: no CALDONE after 1000 clocks");

    // power-down before reset, with the clock running on
    pd = 1'b1;
    #1 check();
    repeat (3) begin
      @(negedge clk);
      check();
    end
    pd = 1'b0;

    // reset in the middle of the scan
    rstn = 1'b0;
    @(negedge clk);
    rstn = 1'b1;
    wait (strobes >= 40);
    #1 check();
    rstn = 1'b0;
    #1 check();
    repeat (3) begin
      @(negedge clk);
      check();
    end

    $display("unknown_outputs = %0d", unknown);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #(PERIOD * 10_000);
    $fatal(1, "talc_calctl_reset_tb ran past 10000 clocks");
  end

endmodule
