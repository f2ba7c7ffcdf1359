* SERTEL controller (ctrl): the synthesisable SystemVerilog controller (rtl/sertel_ctrl.sv) co-simulated in
* ngspice through d_cosim and a Verilator library built by `make cosim` (build/cosim/sertel_cosim.so).
* Every port is an analog node. Inputs enter through adc_bridge at vdd/2; outputs leave through dac_bridge
* (0 to {vdd}, 100 ps edges) into each analog block's own input gates. No bridge sits between analog blocks.
* Ports, index 0 = LSB of each bus (the architecture, section "Top ports"; rtl/README.md for the rules):
*   in : CLK RST_N EN TRIM M_IN0-4 NC_IN0-12 LOAD EARLY BBPD WIN FINE
*   out: VREG_EN DLL_RST SE0-8 SEB0-8 SO0-7 SOB0-7 W0-31 WB0-31 MS1-24 MSB1-24 DTH0-1 DTHB0-1 CODE0-8
*        CODE_VALID AVG0-12 AVG_VALID M0-4 NC0-12 LOCKED LOCK_FAIL   (xB = complement of x)
* The deck defines .param vdd (signoff does, per corner). $ROOT is the project's root: signoff replaces it
* in decks, and the integrator's scripts do the same.
* d_cosim maps the first node of each of its lists to the MSB of the wrapper's vector (rtl/sertel_cosim.sv
* holds the bit map), so its lists run from din[26] and dout[195] down to bit 0.
.subckt ctrl CLK RST_N EN TRIM M_IN0 M_IN1 M_IN2 M_IN3 M_IN4 NC_IN0 NC_IN1 NC_IN2 NC_IN3 NC_IN4 NC_IN5 NC_IN6
+ NC_IN7 NC_IN8 NC_IN9 NC_IN10 NC_IN11 NC_IN12 LOAD EARLY BBPD WIN FINE VREG_EN DLL_RST SE0 SE1 SE2
+ SE3 SE4 SE5 SE6 SE7 SE8 SEB0 SEB1 SEB2 SEB3 SEB4 SEB5 SEB6 SEB7 SEB8 SO0 SO1 SO2 SO3 SO4 SO5 SO6
+ SO7 SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15
+ W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8
+ WB9 WB10 WB11 WB12 WB13 WB14 WB15 WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24 WB25 WB26 WB27 WB28
+ WB29 WB30 WB31 MS1 MS2 MS3 MS4 MS5 MS6 MS7 MS8 MS9 MS10 MS11 MS12 MS13 MS14 MS15 MS16 MS17 MS18
+ MS19 MS20 MS21 MS22 MS23 MS24 MSB1 MSB2 MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13
+ MSB14 MSB15 MSB16 MSB17 MSB18 MSB19 MSB20 MSB21 MSB22 MSB23 MSB24 DTH0 DTH1 DTHB0 DTHB1 CODE0 CODE1
+ CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE_VALID AVG0 AVG1 AVG2 AVG3 AVG4 AVG5 AVG6 AVG7 AVG8
+ AVG9 AVG10 AVG11 AVG12 AVG_VALID M0 M1 M2 M3 M4 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 NC8 NC9 NC10 NC11
+ NC12 LOCKED LOCK_FAIL

* Input bridges: one threshold at vdd/2 (in_low = in_high), 10 ps decision delay.
.model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aadc_in [ CLK RST_N EN TRIM M_IN0 M_IN1 M_IN2 M_IN3 M_IN4 NC_IN0 NC_IN1 NC_IN2 NC_IN3 NC_IN4 NC_IN5 NC_IN6
+ NC_IN7 NC_IN8 NC_IN9 NC_IN10 NC_IN11 NC_IN12 LOAD EARLY BBPD WIN FINE ] [ d_clk d_rst_n d_en d_trim
+ d_m_in0 d_m_in1 d_m_in2 d_m_in3 d_m_in4 d_nc_in0 d_nc_in1 d_nc_in2 d_nc_in3 d_nc_in4 d_nc_in5 d_nc_in6
+ d_nc_in7 d_nc_in8 d_nc_in9 d_nc_in10 d_nc_in11 d_nc_in12 d_load d_early d_bbpd d_win d_fine ] ctrl_adc

* The controller: outputs change 100 ps after the CLK crossing reaches it (a kit flip-flop's
* clock-to-output at typical), set by d_cosim's delay (default 1 ns).
.model ctrl_logic d_cosim(simulation="$ROOT/build/cosim/sertel_cosim.so" delay=100p)
adut [ d_fine d_win d_bbpd d_early d_load d_nc_in12 d_nc_in11 d_nc_in10 d_nc_in9 d_nc_in8 d_nc_in7 d_nc_in6
+ d_nc_in5 d_nc_in4 d_nc_in3 d_nc_in2 d_nc_in1 d_nc_in0 d_m_in4 d_m_in3 d_m_in2 d_m_in1 d_m_in0 d_trim d_en
+ d_rst_n d_clk ] [ d_lock_fail d_locked d_nc12 d_nc11 d_nc10 d_nc9 d_nc8 d_nc7 d_nc6 d_nc5 d_nc4 d_nc3
+ d_nc2 d_nc1 d_nc0 d_m4 d_m3 d_m2 d_m1 d_m0 d_avg_valid d_avg12 d_avg11 d_avg10 d_avg9 d_avg8 d_avg7
+ d_avg6 d_avg5 d_avg4 d_avg3 d_avg2 d_avg1 d_avg0 d_code_valid d_code8 d_code7 d_code6 d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_dthb1 d_dthb0 d_dth1 d_dth0 d_msb24 d_msb23 d_msb22 d_msb21 d_msb20
+ d_msb19 d_msb18 d_msb17 d_msb16 d_msb15 d_msb14 d_msb13 d_msb12 d_msb11 d_msb10 d_msb9 d_msb8 d_msb7
+ d_msb6 d_msb5 d_msb4 d_msb3 d_msb2 d_msb1 d_ms24 d_ms23 d_ms22 d_ms21 d_ms20 d_ms19 d_ms18 d_ms17 d_ms16
+ d_ms15 d_ms14 d_ms13 d_ms12 d_ms11 d_ms10 d_ms9 d_ms8 d_ms7 d_ms6 d_ms5 d_ms4 d_ms3 d_ms2 d_ms1 d_wb31
+ d_wb30 d_wb29 d_wb28 d_wb27 d_wb26 d_wb25 d_wb24 d_wb23 d_wb22 d_wb21 d_wb20 d_wb19 d_wb18 d_wb17 d_wb16
+ d_wb15 d_wb14 d_wb13 d_wb12 d_wb11 d_wb10 d_wb9 d_wb8 d_wb7 d_wb6 d_wb5 d_wb4 d_wb3 d_wb2 d_wb1 d_wb0
+ d_w31 d_w30 d_w29 d_w28 d_w27 d_w26 d_w25 d_w24 d_w23 d_w22 d_w21 d_w20 d_w19 d_w18 d_w17 d_w16 d_w15
+ d_w14 d_w13 d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_sob7 d_sob6 d_sob5
+ d_sob4 d_sob3 d_sob2 d_sob1 d_sob0 d_so7 d_so6 d_so5 d_so4 d_so3 d_so2 d_so1 d_so0 d_seb8 d_seb7 d_seb6
+ d_seb5 d_seb4 d_seb3 d_seb2 d_seb1 d_seb0 d_se8 d_se7 d_se6 d_se5 d_se4 d_se3 d_se2 d_se1 d_se0 d_dll_rst
+ d_vreg_en ] ctrl_logic

* Output bridges: 0 to vdd, 100 ps edges, mid-rail while unknown.
.model ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p
+ t_fall=100p)
adac_out [ d_vreg_en d_dll_rst d_se0 d_se1 d_se2 d_se3 d_se4 d_se5 d_se6 d_se7 d_se8 d_seb0 d_seb1 d_seb2 d_seb3
+ d_seb4 d_seb5 d_seb6 d_seb7 d_seb8 d_so0 d_so1 d_so2 d_so3 d_so4 d_so5 d_so6 d_so7 d_sob0 d_sob1
+ d_sob2 d_sob3 d_sob4 d_sob5 d_sob6 d_sob7 d_w0 d_w1 d_w2 d_w3 d_w4 d_w5 d_w6 d_w7 d_w8 d_w9 d_w10
+ d_w11 d_w12 d_w13 d_w14 d_w15 d_w16 d_w17 d_w18 d_w19 d_w20 d_w21 d_w22 d_w23 d_w24 d_w25 d_w26 d_w27
+ d_w28 d_w29 d_w30 d_w31 d_wb0 d_wb1 d_wb2 d_wb3 d_wb4 d_wb5 d_wb6 d_wb7 d_wb8 d_wb9 d_wb10 d_wb11
+ d_wb12 d_wb13 d_wb14 d_wb15 d_wb16 d_wb17 d_wb18 d_wb19 d_wb20 d_wb21 d_wb22 d_wb23 d_wb24 d_wb25
+ d_wb26 d_wb27 d_wb28 d_wb29 d_wb30 d_wb31 d_ms1 d_ms2 d_ms3 d_ms4 d_ms5 d_ms6 d_ms7 d_ms8 d_ms9
+ d_ms10 d_ms11 d_ms12 d_ms13 d_ms14 d_ms15 d_ms16 d_ms17 d_ms18 d_ms19 d_ms20 d_ms21 d_ms22 d_ms23
+ d_ms24 d_msb1 d_msb2 d_msb3 d_msb4 d_msb5 d_msb6 d_msb7 d_msb8 d_msb9 d_msb10 d_msb11 d_msb12 d_msb13
+ d_msb14 d_msb15 d_msb16 d_msb17 d_msb18 d_msb19 d_msb20 d_msb21 d_msb22 d_msb23 d_msb24 d_dth0 d_dth1
+ d_dthb0 d_dthb1 d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code_valid
+ d_avg0 d_avg1 d_avg2 d_avg3 d_avg4 d_avg5 d_avg6 d_avg7 d_avg8 d_avg9 d_avg10 d_avg11 d_avg12
+ d_avg_valid d_m0 d_m1 d_m2 d_m3 d_m4 d_nc0 d_nc1 d_nc2 d_nc3 d_nc4 d_nc5 d_nc6 d_nc7 d_nc8 d_nc9
+ d_nc10 d_nc11 d_nc12 d_locked d_lock_fail ] [ VREG_EN DLL_RST SE0 SE1 SE2 SE3 SE4 SE5 SE6 SE7 SE8
+ SEB0 SEB1 SEB2 SEB3 SEB4 SEB5 SEB6 SEB7 SEB8 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SOB0 SOB1 SOB2 SOB3 SOB4
+ SOB5 SOB6 SOB7 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23
+ W24 W25 W26 W27 W28 W29 W30 W31 WB0 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15
+ WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24 WB25 WB26 WB27 WB28 WB29 WB30 WB31 MS1 MS2 MS3 MS4 MS5
+ MS6 MS7 MS8 MS9 MS10 MS11 MS12 MS13 MS14 MS15 MS16 MS17 MS18 MS19 MS20 MS21 MS22 MS23 MS24 MSB1 MSB2
+ MSB3 MSB4 MSB5 MSB6 MSB7 MSB8 MSB9 MSB10 MSB11 MSB12 MSB13 MSB14 MSB15 MSB16 MSB17 MSB18 MSB19 MSB20
+ MSB21 MSB22 MSB23 MSB24 DTH0 DTH1 DTHB0 DTHB1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8
+ CODE_VALID AVG0 AVG1 AVG2 AVG3 AVG4 AVG5 AVG6 AVG7 AVG8 AVG9 AVG10 AVG11 AVG12 AVG_VALID M0 M1 M2 M3
+ M4 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 NC8 NC9 NC10 NC11 NC12 LOCKED LOCK_FAIL ] ctrl_dac
.ends ctrl
