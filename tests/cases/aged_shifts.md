Shifts of sky130_fd_sc_hd__dfrtp_1, from shifts given in scenarios/ten_year.xml.

| device | model | gate | signal | stress duty | shift (mV) |
|---|---|---|---|---|---|
| X17 | sky130_fd_pr__nfet_01v8 | CLK | CLK | 0.2555 | 4.00 |
| X18 | sky130_fd_pr__pfet_01v8_hvt | CLK | CLK | 0.4551 | 34.00 |
