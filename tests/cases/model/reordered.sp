atimon monitor with the power-down buffer ahead of the clock buffer

Xdrive_pd pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
Xdrive_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xdrive_en en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Xtop vdd 0 clk en pd dec trim5 trim4 trim3 trim2 trim1 trim0 half cal run gclk vref x inn atimon
.end
