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
* The lines below go in the deck's .control block after tran, with v(tm_sclk)
* and v(tm_sdo) saved. They sample v(tm_sdo) at falling tm_sclk edges number
* first_fall to first_fall + 6 and print the count only when all seven samples
* are clean levels. meas is avoided because it prints each result as a figure.
*
*   let first_fall = 1
*   let points = length(v(tm_sclk))
*   let sclk_high = v(tm_sclk) gt tm_half_supply
*   let falls = sclk_high[0,points-2] * (1 - sclk_high[1,points-1])
*   let rank = floor(avg(falls) * (vector(points-1) + 1) + 0.5)
*   let sdo = v(tm_sdo)[1,points-1]
*   let count = 0
*   let clean = 1
*   let edge = first_fall
*   while edge < first_fall + 7
*     let pick = falls * (rank eq edge)
*     let level = mean(pick * sdo) * (points - 1)
*     if abs(mean(pick) * (points - 1) - 1) > 0.01
*       let clean = 0
*     end
*     if level > 1.6 * tm_half_supply
*       let count = 2 * count + 1
*     else
*       if level < 0.4 * tm_half_supply and level > -0.4 * tm_half_supply
*         let count = 2 * count
*       else
*         let clean = 0
*       end
*     end
*     let edge = edge + 1
*   end
*   if clean = 1
*     echo "count = $&count"
*   end
