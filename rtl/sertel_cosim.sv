// SERTEL controller, co-simulation wrapper for ngspice's d_cosim (Verilator, built by `make cosim` with
// `ngspice vlnggen`). vlnggen's interface lists the ports of the top module in an order of its own, so the
// wrapper has exactly one input vector and one output vector. d_cosim maps the FIRST node of each of its port
// lists to the vector's MOST significant bit: spice/ctrl.spice lists the nodes from bit 26 (din) and bit 98
// (dout) down to bit 0.
//
// Bit map (index 0 = LSB of each bus):
//   din[0]          CLK              dout[0]          VREG_EN
//   din[1]          RST_N            dout[1]          DLL_RST
//   din[2]          EN               dout[10:2]       SE[8:0]
//   din[3]          TRIM             dout[18:11]      SO[7:0]
//   din[8:4]        M_IN[4:0]        dout[28:19]      W[9:0]
//   din[21:9]       NC_IN[12:0]      dout[52:29]      MS[24:1]
//   din[22]         LOAD             dout[54:53]      DTHB[1:0]
//   din[23]         EARLY            dout[63:55]      CODE[8:0]
//   din[24]         BBPD             dout[64]         CODE_VALID
//   din[25]         WIN              dout[77:65]      AVG[12:0]
//   din[26]         FINE             dout[78]         AVG_VALID
//                                    dout[83:79]      M[4:0]
//                                    dout[96:84]      NC[12:0]
//                                    dout[97]         LOCKED
//                                    dout[98]         LOCK_FAIL

`timescale 1ns / 1ps

module sertel_cosim (
    input  wire [26:0] din,
    output wire [98:0] dout
);

  sertel_ctrl u_ctrl (
      .CLK       (din[0]),
      .RST_N     (din[1]),
      .EN        (din[2]),
      .TRIM      (din[3]),
      .M_IN      (din[8:4]),
      .NC_IN     (din[21:9]),
      .LOAD      (din[22]),
      .EARLY     (din[23]),
      .BBPD      (din[24]),
      .WIN       (din[25]),
      .FINE      (din[26]),
      .VREG_EN   (dout[0]),
      .DLL_RST   (dout[1]),
      .SE        (dout[10:2]),
      .SO        (dout[18:11]),
      .W         (dout[28:19]),
      .MS        (dout[52:29]),
      .DTHB      (dout[54:53]),
      .CODE      (dout[63:55]),
      .CODE_VALID(dout[64]),
      .AVG       (dout[77:65]),
      .AVG_VALID (dout[78]),
      .M         (dout[83:79]),
      .NC        (dout[96:84]),
      .LOCKED    (dout[97]),
      .LOCK_FAIL (dout[98])
  );

endmodule
