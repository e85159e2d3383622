* Stand-in resistor grids of kit devices, for the second simulation of the grids bench
* rup is 15 x 4 and rin 2 x 3 rppd units of 6 x 0.9 um, rd 2 x 1 rsil units of 2 x 6 um, as the sizing gives them.
* Strings run from pin 1 to pin 2, and every body is on vss.

.subckt resistor_grids rup1 rup2 rin1 rin2 rd1 rd2 vss
Xrup_1_1 rup1 rup_1_1 vss rppd w=6u l=0.9u b=0
Xrup_1_2 rup_1_1 rup_1_2 vss rppd w=6u l=0.9u b=0
Xrup_1_3 rup_1_2 rup_1_3 vss rppd w=6u l=0.9u b=0
Xrup_1_4 rup_1_3 rup_1_4 vss rppd w=6u l=0.9u b=0
Xrup_1_5 rup_1_4 rup_1_5 vss rppd w=6u l=0.9u b=0
Xrup_1_6 rup_1_5 rup_1_6 vss rppd w=6u l=0.9u b=0
Xrup_1_7 rup_1_6 rup_1_7 vss rppd w=6u l=0.9u b=0
Xrup_1_8 rup_1_7 rup_1_8 vss rppd w=6u l=0.9u b=0
Xrup_1_9 rup_1_8 rup_1_9 vss rppd w=6u l=0.9u b=0
Xrup_1_10 rup_1_9 rup_1_10 vss rppd w=6u l=0.9u b=0
Xrup_1_11 rup_1_10 rup_1_11 vss rppd w=6u l=0.9u b=0
Xrup_1_12 rup_1_11 rup_1_12 vss rppd w=6u l=0.9u b=0
Xrup_1_13 rup_1_12 rup_1_13 vss rppd w=6u l=0.9u b=0
Xrup_1_14 rup_1_13 rup_1_14 vss rppd w=6u l=0.9u b=0
Xrup_1_15 rup_1_14 rup2 vss rppd w=6u l=0.9u b=0
Xrup_2_1 rup1 rup_2_1 vss rppd w=6u l=0.9u b=0
Xrup_2_2 rup_2_1 rup_2_2 vss rppd w=6u l=0.9u b=0
Xrup_2_3 rup_2_2 rup_2_3 vss rppd w=6u l=0.9u b=0
Xrup_2_4 rup_2_3 rup_2_4 vss rppd w=6u l=0.9u b=0
Xrup_2_5 rup_2_4 rup_2_5 vss rppd w=6u l=0.9u b=0
Xrup_2_6 rup_2_5 rup_2_6 vss rppd w=6u l=0.9u b=0
Xrup_2_7 rup_2_6 rup_2_7 vss rppd w=6u l=0.9u b=0
Xrup_2_8 rup_2_7 rup_2_8 vss rppd w=6u l=0.9u b=0
Xrup_2_9 rup_2_8 rup_2_9 vss rppd w=6u l=0.9u b=0
Xrup_2_10 rup_2_9 rup_2_10 vss rppd w=6u l=0.9u b=0
Xrup_2_11 rup_2_10 rup_2_11 vss rppd w=6u l=0.9u b=0
Xrup_2_12 rup_2_11 rup_2_12 vss rppd w=6u l=0.9u b=0
Xrup_2_13 rup_2_12 rup_2_13 vss rppd w=6u l=0.9u b=0
Xrup_2_14 rup_2_13 rup_2_14 vss rppd w=6u l=0.9u b=0
Xrup_2_15 rup_2_14 rup2 vss rppd w=6u l=0.9u b=0
Xrup_3_1 rup1 rup_3_1 vss rppd w=6u l=0.9u b=0
Xrup_3_2 rup_3_1 rup_3_2 vss rppd w=6u l=0.9u b=0
Xrup_3_3 rup_3_2 rup_3_3 vss rppd w=6u l=0.9u b=0
Xrup_3_4 rup_3_3 rup_3_4 vss rppd w=6u l=0.9u b=0
Xrup_3_5 rup_3_4 rup_3_5 vss rppd w=6u l=0.9u b=0
Xrup_3_6 rup_3_5 rup_3_6 vss rppd w=6u l=0.9u b=0
Xrup_3_7 rup_3_6 rup_3_7 vss rppd w=6u l=0.9u b=0
Xrup_3_8 rup_3_7 rup_3_8 vss rppd w=6u l=0.9u b=0
Xrup_3_9 rup_3_8 rup_3_9 vss rppd w=6u l=0.9u b=0
Xrup_3_10 rup_3_9 rup_3_10 vss rppd w=6u l=0.9u b=0
Xrup_3_11 rup_3_10 rup_3_11 vss rppd w=6u l=0.9u b=0
Xrup_3_12 rup_3_11 rup_3_12 vss rppd w=6u l=0.9u b=0
Xrup_3_13 rup_3_12 rup_3_13 vss rppd w=6u l=0.9u b=0
Xrup_3_14 rup_3_13 rup_3_14 vss rppd w=6u l=0.9u b=0
Xrup_3_15 rup_3_14 rup2 vss rppd w=6u l=0.9u b=0
Xrup_4_1 rup1 rup_4_1 vss rppd w=6u l=0.9u b=0
Xrup_4_2 rup_4_1 rup_4_2 vss rppd w=6u l=0.9u b=0
Xrup_4_3 rup_4_2 rup_4_3 vss rppd w=6u l=0.9u b=0
Xrup_4_4 rup_4_3 rup_4_4 vss rppd w=6u l=0.9u b=0
Xrup_4_5 rup_4_4 rup_4_5 vss rppd w=6u l=0.9u b=0
Xrup_4_6 rup_4_5 rup_4_6 vss rppd w=6u l=0.9u b=0
Xrup_4_7 rup_4_6 rup_4_7 vss rppd w=6u l=0.9u b=0
Xrup_4_8 rup_4_7 rup_4_8 vss rppd w=6u l=0.9u b=0
Xrup_4_9 rup_4_8 rup_4_9 vss rppd w=6u l=0.9u b=0
Xrup_4_10 rup_4_9 rup_4_10 vss rppd w=6u l=0.9u b=0
Xrup_4_11 rup_4_10 rup_4_11 vss rppd w=6u l=0.9u b=0
Xrup_4_12 rup_4_11 rup_4_12 vss rppd w=6u l=0.9u b=0
Xrup_4_13 rup_4_12 rup_4_13 vss rppd w=6u l=0.9u b=0
Xrup_4_14 rup_4_13 rup_4_14 vss rppd w=6u l=0.9u b=0
Xrup_4_15 rup_4_14 rup2 vss rppd w=6u l=0.9u b=0
Xrin_1_1 rin1 rin_1_1 vss rppd w=6u l=0.9u b=0
Xrin_1_2 rin_1_1 rin2 vss rppd w=6u l=0.9u b=0
Xrin_2_1 rin1 rin_2_1 vss rppd w=6u l=0.9u b=0
Xrin_2_2 rin_2_1 rin2 vss rppd w=6u l=0.9u b=0
Xrin_3_1 rin1 rin_3_1 vss rppd w=6u l=0.9u b=0
Xrin_3_2 rin_3_1 rin2 vss rppd w=6u l=0.9u b=0
Xrd_1_1 rd1 rd_1_1 vss rsil w=2u l=6u b=0
Xrd_1_2 rd_1_1 rd2 vss rsil w=2u l=6u b=0
.ends
