// SERTEL controller, co-simulation wrapper for ngspice's d_cosim (Verilator, built by `make cosim` with
// `ngspice vlnggen`). vlnggen's interface lists the ports of the top module in an order of its own, so the
// wrapper has exactly one input vector and one output vector. d_cosim maps the FIRST node of each of its port
// lists to the vector's MOST significant bit: spice/ctrl.spice lists the nodes from bit 26 (din) and bit 195
// (dout) down to bit 0.
//
// Bit map (index 0 = LSB of each bus):
//   din[0]          CLK              dout[0]          VREG_EN
//   din[1]          RST_N            dout[1]          DLL_RST
//   din[2]          EN               dout[10:2]       SE[8:0]
//   din[3]          TRIM             dout[19:11]      SEB[8:0]
//   din[8:4]        M_IN[4:0]        dout[27:20]      SO[7:0]
//   din[21:9]       NC_IN[12:0]      dout[35:28]      SOB[7:0]
//   din[22]         LOAD             dout[67:36]      W[31:0]
//   din[23]         EARLY            dout[99:68]      WB[31:0]
//   din[24]         BBPD             dout[123:100]    MS[24:1]
//   din[25]         WIN              dout[147:124]    MSB[24:1]
//   din[26]         FINE             dout[149:148]    DTH[1:0]
//                                    dout[151:150]    DTHB[1:0]
//                                    dout[160:152]    CODE[8:0]
//                                    dout[161]        CODE_VALID
//                                    dout[174:162]    AVG[12:0]
//                                    dout[175]        AVG_VALID
//                                    dout[180:176]    M[4:0]
//                                    dout[193:181]    NC[12:0]
//                                    dout[194]        LOCKED
//                                    dout[195]        LOCK_FAIL

`timescale 1ns / 1ps

module sertel_cosim (
    input  wire [26:0]  din,
    output wire [195:0] dout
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
      .SEB       (dout[19:11]),
      .SO        (dout[27:20]),
      .SOB       (dout[35:28]),
      .W         (dout[67:36]),
      .WB        (dout[99:68]),
      .MS        (dout[123:100]),
      .MSB       (dout[147:124]),
      .DTH       (dout[149:148]),
      .DTHB      (dout[151:150]),
      .CODE      (dout[160:152]),
      .CODE_VALID(dout[161]),
      .AVG       (dout[174:162]),
      .AVG_VALID (dout[175]),
      .M         (dout[180:176]),
      .NC        (dout[193:181]),
      .LOCKED    (dout[194]),
      .LOCK_FAIL (dout[195])
  );

endmodule
