tm_counter through d_cosim, a 64 ns window at 625 MHz and a window after reset with pclk stopped

.include $ROOT/benches/counter_cosim.inc

* PCLK
* 100 pulses from 2 ns, so pclk is static from 162 ns on.
vpclk pclk_source 0 pulse(0 {vdd} 2n 60p 60p 740p 1.6n 100)
rpclk pclk_source pclk 200

* TESTER
ven en_source 0 {vdd}
ren en_source tm_en 1k
vrst rst_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd}
+ 250n {vdd} 250.1n 0 255n 0 255.1n {vdd})
rrst rst_source tm_rst_n 100
vwindow window_source 0 pwl(0 0 20.37n 0 20.47n {vdd} 84.37n {vdd} 84.47n 0
+ 270.37n 0 270.47n {vdd} 334.37n {vdd} 334.47n 0)
rwindow window_source tm_window 100
vsclk sclk_source 0 pwl(0 0
+ 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0
+ 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0
+ 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0
+ 160n 0 160.2n {vdd} 170n {vdd} 170.2n 0
+ 180n 0 180.2n {vdd} 190n {vdd} 190.2n 0
+ 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0
+ 220n 0 220.2n {vdd} 230n {vdd} 230.2n 0
+ 350n 0 350.2n {vdd} 360n {vdd} 360.2n 0
+ 370n 0 370.2n {vdd} 380n {vdd} 380.2n 0
+ 390n 0 390.2n {vdd} 400n {vdd} 400.2n 0
+ 410n 0 410.2n {vdd} 420n {vdd} 420.2n 0
+ 430n 0 430.2n {vdd} 440n {vdd} 440.2n 0
+ 450n 0 450.2n {vdd} 460n {vdd} 460.2n 0
+ 470n 0 470.2n {vdd} 480n {vdd} 480.2n 0)
rsclk sclk_source tm_sclk 100

* TESTER LOAD
rsdo tm_sdo 0 100k
csdo tm_sdo 0 1p

.control
save v(pclk) v(tm_sclk) v(tm_sdo)
tran 10p 500n

* FALLING TM_SCLK EDGES
* meas is not used because it prints every result as a figure.
let points = length(v(tm_sclk))
let sclk_high = v(tm_sclk) gt tm_half_supply
let falls = sclk_high[0,points-2] * (1 - sclk_high[1,points-1])
let rank = floor(avg(falls) * (vector(points-1) + 1) + 0.5)
let sdo = v(tm_sdo)[1,points-1]

* DECODE BOTH READOUTS
let counts = vector(2)
let cleans = vector(2)
let readout = 0
while readout < 2
  let first_fall = 1 + 7 * readout
  let count = 0
  let clean = 1
  let edge = first_fall
  while edge < first_fall + 7
    let pick = falls * (rank eq edge)
    let level = mean(pick * sdo) * (points - 1)
    if abs(mean(pick) * (points - 1) - 1) > 0.01
      let clean = 0
    end
    if level > 1.6 * tm_half_supply
      let count = 2 * count + 1
    else
      if level < 0.4 * tm_half_supply and level > -0.4 * tm_half_supply
        let count = 2 * count
      else
        let clean = 0
      end
    end
    let edge = edge + 1
  end
  let counts[readout] = count
  let cleans[readout] = clean
  let readout = readout + 1
end

let count_window = counts[0]
let count_stopped = counts[1]
if cleans[0] = 1 and cleans[1] = 1
  echo "count = $&count_window"
  echo "count_stopped = $&count_stopped"
else
  echo "error: tm_sdo did not resolve to clean levels"
end
.endc

.end
