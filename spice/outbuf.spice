* ADC clock output buffer
.subckt outbuf clk2 adc_clk vdd vss
Xb clk2 adc_clk vdd vss outbuf_taper
.ends
