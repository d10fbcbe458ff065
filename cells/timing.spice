.subckt timing CLK ACC WR HOLD PRE_B WL_EN SAE WEN VDDP VDD VSS

* INPUTS
* Minimum gates except the buffers that drive the column and row decoder.
xclk_inv_p clk_b CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclk_inv_n clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_inv_p hold_b HOLD VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_inv_n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwr_inv_p wr_b WR VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwr_inv_n wr_b WR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRECHARGE
* Two extra stages hold PRE_B high until the word line has fallen at CLK rising.
xpre_nand_pa pre_n1 CLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_nand_pb pre_n1 hold_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_nand_na pre_n1 CLK pre_nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_nand_nb pre_nand_mid hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_buf1_p pre_n2 pre_n1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_buf1_n pre_n2 pre_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_buf2_p pre_n3 pre_n2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_buf2_n pre_n3 pre_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_buf3_p pre_n4 pre_n3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpre_buf3_n pre_n4 pre_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_buf4_p PRE_B pre_n4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre_buf4_n PRE_B pre_n4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WORD-LINE ENABLE
xwl_nand_pa wl_en_b clk_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl_nand_pb wl_en_b ACC VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl_nand_pc wl_en_b hold_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl_nand_na wl_en_b clk_b wl_nand_m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwl_nand_nb wl_nand_m1 ACC wl_nand_m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwl_nand_nc wl_nand_m2 hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xwl_buf_p WL_EN wl_en_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwl_buf_n WL_EN wl_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WRITE ENABLE
xwen_nand_pa wen_n WL_EN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_nand_pb wen_n WR VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_nand_na wen_n WL_EN wen_nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_nand_nb wen_nand_mid WR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_buf_p WEN wen_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwen_buf_n WEN wen_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE ENABLE DELAY
xdelay1_inv_p delay1 WL_EN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the bit-line split time
xdelay1_inv_n delay1 WL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_inv_p delay2 delay1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2_inv_n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay3_inv_p delay3 delay2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay3_inv_n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay4_inv_p delay4 delay3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay4_inv_n delay4 delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay5_inv_p delay5 delay4 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay5_inv_n delay5 delay4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay6_inv_p delay6 delay5 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay6_inv_n delay6 delay5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_nand_pa sae_n WL_EN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsae_nand_pb sae_n delay6 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsae_nand_pc sae_n wr_b VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsae_nand_na sae_n WL_EN sae_nand_m1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsae_nand_nb sae_nand_m1 delay6 sae_nand_m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsae_nand_nc sae_nand_m2 wr_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsae_buf_p SAE sae_n VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsae_buf_n SAE sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends timing
