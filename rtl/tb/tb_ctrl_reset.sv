// Reset test of the SERTEL controller (Icarus, four-state): every output bit must be 0 or 1 once RST_N is low,
// with no clock edge yet (asynchronous reset), after clock edges with RST_N low, and after RST_N is released
// with EN low. The asynchronous flags (EARLY, BBPD, WIN, FINE) are left unknown in a second pass, as an
// unpowered DLL would leave them: with EN low they must not reach an output.
// Last line: unknown_outputs = N, the number of distinct output bits seen X or Z at any of these points.

`timescale 1ns / 1ps

module tb_ctrl_reset;
  logic CLK = 1'b0, RST_N, EN, TRIM, LOAD, EARLY, BBPD, WIN, FINE;
  logic [4:0] M_IN;
  logic [12:0] NC_IN;
  wire VREG_EN, DLL_RST, CODE_VALID, AVG_VALID, LOCKED, LOCK_FAIL;
  wire [8:0] SE, CODE;
  wire [7:0] SO;
  wire [9:0] W;
  wire [24:1] MS;
  wire [1:0] DTHB;
  wire [12:0] AVG, NC;
  wire [4:0] M;

  sertel_ctrl dut (.*);

  // All outputs as one vector (99 bits, the co-simulation wrapper's order).
  localparam int NOUT = 99;
  wire [NOUT-1:0] outs = {LOCK_FAIL, LOCKED, NC, M, AVG_VALID, AVG, CODE_VALID, CODE, DTHB, MS, W, SO, SE, DLL_RST,
                          VREG_EN};
  logic [NOUT-1:0] bad = '0;  // bits seen unknown
  int points = 0;

  task automatic look(input string where);
    int n;
    n = 0;
    for (int i = 0; i < NOUT; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        bad[i] = 1'b1;
        n++;
      end
    points++;
    $display("%-44s unknown output bits: %0d", where, n);
  endtask

  always #5 CLK = ~CLK;

  task automatic run(input bit flags_unknown);
    RST_N = 1'bx;
    EN = 1'b0;
    TRIM = 1'b0;
    LOAD = 1'b0;
    M_IN = 5'd0;
    NC_IN = 13'd0;
    {EARLY, BBPD, WIN, FINE} = flags_unknown ? 4'bxxxx : 4'b0000;
    #2;
    RST_N = 1'b0;  // between clock edges
    #1;
    look(flags_unknown ? "RST_N low, no edge (flags X)" : "RST_N low, no edge");
    repeat (3) @(posedge CLK);
    #1;
    look(flags_unknown ? "RST_N low, 3 edges (flags X)" : "RST_N low, 3 edges");
    RST_N = 1'b1;
    repeat (5) @(posedge CLK);
    #1;
    look(flags_unknown ? "released, EN low, 5 edges (flags X)" : "released, EN low, 5 edges");
  endtask

  initial begin
    run(1'b0);
    run(1'b1);
    if (points != 6) $display("error: %0d of 6 points looked at", points);
    $display("unknown_outputs = %0d", (points == 6) ? $countones(bad) : NOUT);
    $finish;
  end

  initial begin
    #100000;
    $display("error: time-out");
    $display("unknown_outputs = %0d", NOUT);
    $finish;
  end
endmodule
