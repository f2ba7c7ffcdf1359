* clkin: the bench clock's input gate and the two equal input stages, one into the reference DLL (CKD) and one
* into the sensing line (CKC). Both stages are the same kit gates on the same node, so the only difference between
* the two edges that reach the phase detector is the sensing line against the DLL's taps.
* EN low (the controller's VREG_EN) holds NB high, so nothing after the input gate toggles and both stages stop
* alike (R22). Kit gates: inverters Y A VDD VSS, nand2 Y A B VDD VSS.
.subckt clkin CLK EN CKD CKC VDD VSS
* nand2_2 at the pad: about 4 fF on CLK (A, the input next to the output), sharpens the bench's 60-100 ps edge
XI0 NB CLK EN VDD VSS sg13g2_nand2_2
* inv_4 drives both stages (two inv_2 inputs) with an edge near 40 ps
XI1 NC NB VDD VSS sg13g2_inv_4
* stage D and stage C: inv_2 then inv_4, edges of 50-80 ps into the DLL's first cell or the line's level shifter
XD1 ND NC VDD VSS sg13g2_inv_2
XD2 CKD ND VDD VSS sg13g2_inv_4
XC1 NCC NC VDD VSS sg13g2_inv_2
XC2 CKC NCC VDD VSS sg13g2_inv_4
.ends clkin
