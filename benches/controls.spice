* controls from kit buffers on vdd_core
xbben bias_en_c cben vdd_core 0 sg13g2_buf_2
xbwake wake_c cwake vdd_core 0 sg13g2_buf_2
xbsp sel_probe_c csp vdd_core 0 sg13g2_buf_2
xbst sel_tap_c cst vdd_core 0 sg13g2_buf_2
xbdiv div_en_c cdiv vdd_core 0 sg13g2_buf_2

xdut probe vref ibias out vdd vdd_core 0 bias_en_c wake_c sel_probe_c sel_tap_c div_en_c alap_ana
