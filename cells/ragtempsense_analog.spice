* ragtempsense analog section

.subckt ragtempsense_analog VDD VSS SAMPLE TOPRST AZ1 AZ2 LATCH LP SWAP B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 DEC

* sensor core and bias
Xcore VDD VSS veb1 veb2 ibuf ibcmp swap_drv ragtempsense_core

* reference buffer, V_EB2 onto the DAC bottom plates, its INN on VREF
Xbuffer VDD VSS veb2 vref vref ibuf lp_drv ragtempsense_buffer

* capacitor DAC
Xdac VDD VSS veb1 veb2 vref vcm top sample_drv toprst_drv b9_drv b8_drv b7_drv b6_drv b5_drv b4_drv b3_drv b2_drv b1_drv b0_drv ragtempsense_dac

* comparator
Xcomparator VDD VSS top inn vcm ibcmp az1_drv az2_drv toprst_drv latch_drv lp_drv dec_cmp ragtempsense_comparator

* logic drivers
* Every control line reaches the analog blocks through a kit buffer, so the blocks see real edges.
Xdrv_sample SAMPLE VSS VSS VDD VDD sample_drv sky130_fd_sc_hd__buf_2
Xdrv_toprst TOPRST VSS VSS VDD VDD toprst_drv sky130_fd_sc_hd__buf_2
Xdrv_az1 AZ1 VSS VSS VDD VDD az1_drv sky130_fd_sc_hd__buf_2
Xdrv_az2 AZ2 VSS VSS VDD VDD az2_drv sky130_fd_sc_hd__buf_2
Xdrv_latch LATCH VSS VSS VDD VDD latch_drv sky130_fd_sc_hd__buf_2
Xdrv_lp LP VSS VSS VDD VDD lp_drv sky130_fd_sc_hd__buf_2
Xdrv_swap SWAP VSS VSS VDD VDD swap_drv sky130_fd_sc_hd__buf_2
Xdrv_b9 B9 VSS VSS VDD VDD b9_drv sky130_fd_sc_hd__buf_2
Xdrv_b8 B8 VSS VSS VDD VDD b8_drv sky130_fd_sc_hd__buf_2
Xdrv_b7 B7 VSS VSS VDD VDD b7_drv sky130_fd_sc_hd__buf_2
Xdrv_b6 B6 VSS VSS VDD VDD b6_drv sky130_fd_sc_hd__buf_2
Xdrv_b5 B5 VSS VSS VDD VDD b5_drv sky130_fd_sc_hd__buf_2
Xdrv_b4 B4 VSS VSS VDD VDD b4_drv sky130_fd_sc_hd__buf_2
Xdrv_b3 B3 VSS VSS VDD VDD b3_drv sky130_fd_sc_hd__buf_2
Xdrv_b2 B2 VSS VSS VDD VDD b2_drv sky130_fd_sc_hd__buf_2
Xdrv_b1 B1 VSS VSS VDD VDD b1_drv sky130_fd_sc_hd__buf_2
Xdrv_b0 B0 VSS VSS VDD VDD b0_drv sky130_fd_sc_hd__buf_2

* decision receiver
Xrcv_dec dec_cmp VSS VSS VDD VDD DEC sky130_fd_sc_hd__buf_2

* estimated wire loads between blocks
Cwire_veb1 veb1 VSS 20f
Cwire_veb2 veb2 VSS 30f
Cwire_vref vref VSS 30f
Cwire_vcm vcm VSS 20f
Cwire_top top VSS 20f
Cwire_ibuf ibuf VSS 10f
Cwire_ibcmp ibcmp VSS 10f

.ends ragtempsense_analog
