* noise_standin.spice  ideal stand-in for cdac6 in the noise bench tests
* The top switch and each VIN gate are a noiseless behavioural switch in
* series with a resistor, whose thermal noise is all that .noise finds. The
* gate of the top switch is driven through a resistor, so that the bench
* can force it.
* RTOP, RVIN, RVIN0 (the gate of plate 0), CUNIT, CPAR and TOPNOISY come
* from the test.
.subckt cdac6 TOP VIN VCM VREFP VREFN VSUB SAMPLE_TOP SAMPLE
+ D[62] D[61] D[60] D[59] D[58] D[57] D[56] D[55] D[54] D[53] D[52] D[51] D[50] D[49] D[48] D[47]
+ D[46] D[45] D[44] D[43] D[42] D[41] D[40] D[39] D[38] D[37] D[36] D[35] D[34] D[33] D[32] D[31]
+ D[30] D[29] D[28] D[27] D[26] D[25] D[24] D[23] D[22] D[21] D[20] D[19] D[18] D[17] D[16] D[15]
+ D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] VDD VSS

* Top switch, closed while SAMPLE_TOP is high
BG GDRV VSS V = 2 * v(SAMPLE_TOP, VSS)
RG GDRV XTOP_G 1k
BSTOP VCM NTOP I = v(VCM, NTOP) * (1 + tanh(10 * (v(XTOP_G, VSS) - 1.8))) / 2
RTOP NTOP TOP {rtop} noisy={topnoisy}
CP TOP VSS {cpar}

* Units and VIN gates, closed while SAMPLE is high
C0 TOP B[0] {cunit}
BS0 VIN N0 I = v(VIN, N0) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R0 N0 B[0] {rvin0}
C1 TOP B[1] {cunit}
BS1 VIN N1 I = v(VIN, N1) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R1 N1 B[1] {rvin}
C2 TOP B[2] {cunit}
BS2 VIN N2 I = v(VIN, N2) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R2 N2 B[2] {rvin}
C3 TOP B[3] {cunit}
BS3 VIN N3 I = v(VIN, N3) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R3 N3 B[3] {rvin}
C4 TOP B[4] {cunit}
BS4 VIN N4 I = v(VIN, N4) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R4 N4 B[4] {rvin}
C5 TOP B[5] {cunit}
BS5 VIN N5 I = v(VIN, N5) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R5 N5 B[5] {rvin}
C6 TOP B[6] {cunit}
BS6 VIN N6 I = v(VIN, N6) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R6 N6 B[6] {rvin}
C7 TOP B[7] {cunit}
BS7 VIN N7 I = v(VIN, N7) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R7 N7 B[7] {rvin}
C8 TOP B[8] {cunit}
BS8 VIN N8 I = v(VIN, N8) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R8 N8 B[8] {rvin}
C9 TOP B[9] {cunit}
BS9 VIN N9 I = v(VIN, N9) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R9 N9 B[9] {rvin}
C10 TOP B[10] {cunit}
BS10 VIN N10 I = v(VIN, N10) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R10 N10 B[10] {rvin}
C11 TOP B[11] {cunit}
BS11 VIN N11 I = v(VIN, N11) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R11 N11 B[11] {rvin}
C12 TOP B[12] {cunit}
BS12 VIN N12 I = v(VIN, N12) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R12 N12 B[12] {rvin}
C13 TOP B[13] {cunit}
BS13 VIN N13 I = v(VIN, N13) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R13 N13 B[13] {rvin}
C14 TOP B[14] {cunit}
BS14 VIN N14 I = v(VIN, N14) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R14 N14 B[14] {rvin}
C15 TOP B[15] {cunit}
BS15 VIN N15 I = v(VIN, N15) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R15 N15 B[15] {rvin}
C16 TOP B[16] {cunit}
BS16 VIN N16 I = v(VIN, N16) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R16 N16 B[16] {rvin}
C17 TOP B[17] {cunit}
BS17 VIN N17 I = v(VIN, N17) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R17 N17 B[17] {rvin}
C18 TOP B[18] {cunit}
BS18 VIN N18 I = v(VIN, N18) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R18 N18 B[18] {rvin}
C19 TOP B[19] {cunit}
BS19 VIN N19 I = v(VIN, N19) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R19 N19 B[19] {rvin}
C20 TOP B[20] {cunit}
BS20 VIN N20 I = v(VIN, N20) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R20 N20 B[20] {rvin}
C21 TOP B[21] {cunit}
BS21 VIN N21 I = v(VIN, N21) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R21 N21 B[21] {rvin}
C22 TOP B[22] {cunit}
BS22 VIN N22 I = v(VIN, N22) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R22 N22 B[22] {rvin}
C23 TOP B[23] {cunit}
BS23 VIN N23 I = v(VIN, N23) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R23 N23 B[23] {rvin}
C24 TOP B[24] {cunit}
BS24 VIN N24 I = v(VIN, N24) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R24 N24 B[24] {rvin}
C25 TOP B[25] {cunit}
BS25 VIN N25 I = v(VIN, N25) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R25 N25 B[25] {rvin}
C26 TOP B[26] {cunit}
BS26 VIN N26 I = v(VIN, N26) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R26 N26 B[26] {rvin}
C27 TOP B[27] {cunit}
BS27 VIN N27 I = v(VIN, N27) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R27 N27 B[27] {rvin}
C28 TOP B[28] {cunit}
BS28 VIN N28 I = v(VIN, N28) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R28 N28 B[28] {rvin}
C29 TOP B[29] {cunit}
BS29 VIN N29 I = v(VIN, N29) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R29 N29 B[29] {rvin}
C30 TOP B[30] {cunit}
BS30 VIN N30 I = v(VIN, N30) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R30 N30 B[30] {rvin}
C31 TOP B[31] {cunit}
BS31 VIN N31 I = v(VIN, N31) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R31 N31 B[31] {rvin}
C32 TOP B[32] {cunit}
BS32 VIN N32 I = v(VIN, N32) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R32 N32 B[32] {rvin}
C33 TOP B[33] {cunit}
BS33 VIN N33 I = v(VIN, N33) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R33 N33 B[33] {rvin}
C34 TOP B[34] {cunit}
BS34 VIN N34 I = v(VIN, N34) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R34 N34 B[34] {rvin}
C35 TOP B[35] {cunit}
BS35 VIN N35 I = v(VIN, N35) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R35 N35 B[35] {rvin}
C36 TOP B[36] {cunit}
BS36 VIN N36 I = v(VIN, N36) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R36 N36 B[36] {rvin}
C37 TOP B[37] {cunit}
BS37 VIN N37 I = v(VIN, N37) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R37 N37 B[37] {rvin}
C38 TOP B[38] {cunit}
BS38 VIN N38 I = v(VIN, N38) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R38 N38 B[38] {rvin}
C39 TOP B[39] {cunit}
BS39 VIN N39 I = v(VIN, N39) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R39 N39 B[39] {rvin}
C40 TOP B[40] {cunit}
BS40 VIN N40 I = v(VIN, N40) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R40 N40 B[40] {rvin}
C41 TOP B[41] {cunit}
BS41 VIN N41 I = v(VIN, N41) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R41 N41 B[41] {rvin}
C42 TOP B[42] {cunit}
BS42 VIN N42 I = v(VIN, N42) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R42 N42 B[42] {rvin}
C43 TOP B[43] {cunit}
BS43 VIN N43 I = v(VIN, N43) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R43 N43 B[43] {rvin}
C44 TOP B[44] {cunit}
BS44 VIN N44 I = v(VIN, N44) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R44 N44 B[44] {rvin}
C45 TOP B[45] {cunit}
BS45 VIN N45 I = v(VIN, N45) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R45 N45 B[45] {rvin}
C46 TOP B[46] {cunit}
BS46 VIN N46 I = v(VIN, N46) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R46 N46 B[46] {rvin}
C47 TOP B[47] {cunit}
BS47 VIN N47 I = v(VIN, N47) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R47 N47 B[47] {rvin}
C48 TOP B[48] {cunit}
BS48 VIN N48 I = v(VIN, N48) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R48 N48 B[48] {rvin}
C49 TOP B[49] {cunit}
BS49 VIN N49 I = v(VIN, N49) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R49 N49 B[49] {rvin}
C50 TOP B[50] {cunit}
BS50 VIN N50 I = v(VIN, N50) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R50 N50 B[50] {rvin}
C51 TOP B[51] {cunit}
BS51 VIN N51 I = v(VIN, N51) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R51 N51 B[51] {rvin}
C52 TOP B[52] {cunit}
BS52 VIN N52 I = v(VIN, N52) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R52 N52 B[52] {rvin}
C53 TOP B[53] {cunit}
BS53 VIN N53 I = v(VIN, N53) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R53 N53 B[53] {rvin}
C54 TOP B[54] {cunit}
BS54 VIN N54 I = v(VIN, N54) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R54 N54 B[54] {rvin}
C55 TOP B[55] {cunit}
BS55 VIN N55 I = v(VIN, N55) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R55 N55 B[55] {rvin}
C56 TOP B[56] {cunit}
BS56 VIN N56 I = v(VIN, N56) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R56 N56 B[56] {rvin}
C57 TOP B[57] {cunit}
BS57 VIN N57 I = v(VIN, N57) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R57 N57 B[57] {rvin}
C58 TOP B[58] {cunit}
BS58 VIN N58 I = v(VIN, N58) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R58 N58 B[58] {rvin}
C59 TOP B[59] {cunit}
BS59 VIN N59 I = v(VIN, N59) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R59 N59 B[59] {rvin}
C60 TOP B[60] {cunit}
BS60 VIN N60 I = v(VIN, N60) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R60 N60 B[60] {rvin}
C61 TOP B[61] {cunit}
BS61 VIN N61 I = v(VIN, N61) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R61 N61 B[61] {rvin}
C62 TOP B[62] {cunit}
BS62 VIN N62 I = v(VIN, N62) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R62 N62 B[62] {rvin}
C63 TOP B[63] {cunit}
BS63 VIN N63 I = v(VIN, N63) * (1 + tanh(10 * (v(SAMPLE, VSS) - 0.9))) / 2
R63 N63 B[63] {rvin}
.ends cdac6
