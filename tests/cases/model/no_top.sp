atimon monitor without the macro

Xdrive_clk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
.end
