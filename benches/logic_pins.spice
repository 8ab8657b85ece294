* KIT OUTPUT BUFFERS
Bdrive_trim5 a_trim5 0 V = v(vdd) * v(u_trim5)
Bdrive_trim4 a_trim4 0 V = v(vdd) * v(u_trim4)
Bdrive_trim3 a_trim3 0 V = v(vdd) * v(u_trim3)
Bdrive_trim2 a_trim2 0 V = v(vdd) * v(u_trim2)
Bdrive_trim1 a_trim1 0 V = v(vdd) * v(u_trim1)
Bdrive_trim0 a_trim0 0 V = v(vdd) * v(u_trim0)
Bdrive_half a_half 0 V = v(vdd) * v(u_half)
Bdrive_cal a_cal 0 V = v(vdd) * v(u_cal)
Bdrive_run a_run 0 V = v(vdd) * v(u_run)
Xbuf_trim5 a_trim5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
Xbuf_trim4 a_trim4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xbuf_trim3 a_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbuf_trim2 a_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbuf_trim1 a_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbuf_trim0 a_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbuf_half a_half 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xbuf_cal a_cal 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
Xbuf_run a_run 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* READ BACK
* READY and FLAG leave the macro and load nothing in it, so no kit
* buffer drives them.
Bready ready 0 V = v(vdd) * v(u_ready)
Bflag flag 0 V = v(vdd) * v(u_flag)
