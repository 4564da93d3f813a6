.subckt vigmet VDD VSS EN IBIAS FOUT READY F COARSE_L0 COARSE_L1 COARSE_L2 COARSE_L3 COARSE_L4 COARSE_L5 LOOP_EN_L READY_L

* LOGIC TO ANALOG
xbuf0 C0 COARSE_L0 VDD VSS sg13g2_buf_1
xbuf1 C1 COARSE_L1 VDD VSS sg13g2_buf_1
xbuf2 C2 COARSE_L2 VDD VSS sg13g2_buf_1
xbuf3 C3 COARSE_L3 VDD VSS sg13g2_buf_1
xbuf4 C4 COARSE_L4 VDD VSS sg13g2_buf_1
xbuf5 C5 COARSE_L5 VDD VSS sg13g2_buf_1
xbufloop LOOP_EN LOOP_EN_L VDD VSS sg13g2_buf_1
xbufready READY READY_L VDD VSS sg13g2_buf_1

* LOOP
xgm VINT C0 C1 C2 C3 C4 C5 EN IBIAS VBN VREF ICTRL VDD VSS gm
xcco ICTRL EN F VDD VSS cco
xclkgen F EN VBN P PB PM QR VDD VSS clkgen
xcore P PB PM QR LOOP_EN VBN VREF VINT VDD VSS core
xbuffout FOUT F VDD VSS sg13g2_buf_2

* ESTIMATED WIRE LOADS
xwp P VSS cparasitic c=12f
xwpb PB VSS cparasitic c=12f
xwpm PM VSS cparasitic c=5f
xwqr QR VSS cparasitic c=5f
xwf F VSS cparasitic c=6f
xwictrl ICTRL VSS cparasitic c=4f
xwvbn VBN VSS cparasitic c=10f
xwvref VREF VSS cparasitic c=10f
xwloop LOOP_EN VSS cparasitic c=5f
xwc0 C0 VSS cparasitic c=3f
xwc1 C1 VSS cparasitic c=3f
xwc2 C2 VSS cparasitic c=3f
xwc3 C3 VSS cparasitic c=3f
xwc4 C4 VSS cparasitic c=3f
xwc5 C5 VSS cparasitic c=3f
.ends vigmet
