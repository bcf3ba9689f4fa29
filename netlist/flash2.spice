* flash2: 2-bit flash on the residue of stage 6

.subckt flash2 vinp vinn vrefp vrefn vcm clk f_lo f_mid f_hi vdda vssa

* thresholds at -Vref/2, 0 and +Vref/2 from the reference pair at half size
xcmplo vinp vinn vrefn vrefp clk f_lo f_lo_b vdda vssa comparator
xcmpmid vinp vinn vcm vcm clk f_mid f_mid_b vdda vssa comparator
xcmphi vinp vinn vrefp vrefn clk f_hi f_hi_b vdda vssa comparator

* estimated wire loads
cwlo f_lo vssa 3f
cwmid f_mid vssa 3f
cwhi f_hi vssa 3f
.ends
