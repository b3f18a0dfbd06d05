* TM_COUNTER IN D_COSIM
* The RTL runs in Icarus behind d_cosim and must be compiled first:
*   iverilog -g2012 -s tm_counter -o build/rtl/tm_counter.vvp rtl/tm_counter.sv
* A wrong sim_args path gives only a warning about input counts and a dead counter.

* BRIDGES
* in_low equals in_high because a band between them makes an unknown, and Icarus
* takes 0 to x and x to 1 as two rising edges, so every pclk edge would count twice.
.model tm_counter_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model tm_counter_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p
.model tm_counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tm_counter.vvp"]
+ delay=100p

* COUNTER
* Inputs follow the module's port order, then the single output.
atm_counter_in [pclk tm_en tm_rst_n tm_window tm_sclk]
+ [tm_pclk_d tm_en_d tm_rst_n_d tm_window_d tm_sclk_d] tm_counter_in
atm_counter [tm_pclk_d tm_en_d tm_rst_n_d tm_window_d tm_sclk_d] [tm_sdo_d] tm_counter_rtl
atm_counter_out [tm_sdo_d] [tm_sdo] tm_counter_out

* PIN LOADS
* The bridges draw no current. Each port is loaded with its routed net from the
* flow (input buffer pin and wire).
ctm_pclk pclk 0 10f
ctm_en tm_en 0 7f
ctm_rst_n tm_rst_n 0 7f
ctm_window tm_window 0 7f
ctm_sclk tm_sclk 0 10f

* SERIAL DECODE
.csparam tm_half_supply = {vdd/2}

* tm_rst_n must be pulsed low after time 0 and before every window. A reset held
* low from time 0 gives no negedge in Icarus, and the unknown registers then read
* as 0 through the dac_bridge.
* The readout is decoded in the deck's .control block by sampling v(tm_sdo) at falling
* tm_sclk edges, as benches/whole.sp and benches/cosim_check.sp do.
