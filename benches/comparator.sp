* lr_comparator strobe testbench

.param vdd=1.2
.param rsrc=10k
.param csrc=300f

* supplies
Vdut vdd_dut 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* clock through two kit inverters, 250 kHz, high for 2 us
Vclk clk_src 0 PULSE(0 {vdd} 2u 2n 2n 2u 4u)
Xclk1 clk_b clk_src vdd_drv 0 sg13g2_inv_1
Xclk2 clk clk_b vdd_drv 0 sg13g2_inv_1

* input sources, each a 300 fF node sampled while clk is low
* The sampling switch opens 100 ns before each strobe, so the inputs float through the strobe as the adder nodes do.
* Differential steps: -10 mV to set the latch, then +-1 mV at 0.55, 0.45, 0.65 and 0.55 V.
Vp srcp 0 PWL(0 0.545 4.05u 0.545 4.07u 0.5505 8.05u 0.5505 8.07u 0.5495 12.05u 0.5495 12.07u 0.5505
+ 16.05u 0.5505 16.07u 0.5495 20.05u 0.5495 20.07u 0.4505 24.05u 0.4505 24.07u 0.4495
+ 28.05u 0.4495 28.07u 0.6505 32.05u 0.6505 32.07u 0.6495 36.05u 0.6495 36.07u 0.5505
+ 40.05u 0.5505 40.07u 0.5495 44.05u 0.5495 44.07u 0.5505 48.05u 0.5505 48.07u 0.5495)
Vn srcn 0 PWL(0 0.555 4.05u 0.555 4.07u 0.5495 8.05u 0.5495 8.07u 0.5505 12.05u 0.5505 12.07u 0.5495
+ 16.05u 0.5495 16.07u 0.5505 20.05u 0.5505 20.07u 0.4495 24.05u 0.4495 24.07u 0.4505
+ 28.05u 0.4505 28.07u 0.6495 32.05u 0.6495 32.07u 0.6505 36.05u 0.6505 36.07u 0.5495
+ 40.05u 0.5495 40.07u 0.5505 44.05u 0.5505 44.07u 0.5495 48.05u 0.5495 48.07u 0.5505)
Vsamp samp 0 PULSE(1 0 1.9u 2n 2n 2.15u 4u)
Rp srcp inp_s {rsrc}
Rn srcn inn_s {rsrc}
Sp inp_s inp samp 0 swsample
Sn inn_s inn samp 0 swsample
.model swsample sw vt=0.5 vh=0.1 ron=100 roff=1e15
Cp inp 0 {csrc}
Cn inn 0 {csrc}

* device under test, loaded by kit inverters
Xdut vdd_dut 0 inp inn clk outp outn lr_comparator
Xloadp outp_b outp vdd_drv 0 sg13g2_inv_1
Xloadn outn_b outn vdd_drv 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.tran 1n 54u
.save v(vdd_dut) v(clk) v(inp) v(inn) v(outp) v(outn) i(Vdut)

.control
run
let vdiff = v(inp) - v(inn)
let vsup = mean(v(vdd_dut))
let vh = vsup / 2

* resolve time after each 1 mV strobe
let worst = 0
let wrong = 0
let kick = 0
let kickdiff = 0
let k = 1
while k <= 12
  let tstrobe = 4e-6 * k + 2e-6
  let tlate = tstrobe + 1.9e-6
  let thold = tstrobe + 3.5e-6
  let tpre = tstrobe - 5e-9
  let tfall = tstrobe + 2e-6
  meas tran tclk when v(clk)=$&vh rise=1 td=$&tpre
  meas tran tout when v(outp)=$&vh cross=1 td=$&tpre
  let delay = tout - tclk
  if delay > worst
    let worst = delay
  end
  meas tran outlate find v(outp) at=$&tlate
  meas tran outreset find v(outp) at=$&thold
  let expect = (k % 2) * vsup
  if abs(outlate - expect) > vh
    let wrong = wrong + 1
  end
  if abs(outreset - expect) > vh
    let wrong = wrong + 1
  end

* kickback, peak on either input and the differential step left on the floating inputs
  let tend = tfall - 5e-9
  let treset = tfall + 40e-9
  meas tran p0 find v(inp) at=$&tpre
  meas tran n0 find v(inn) at=$&tpre
  meas tran pmax max v(inp) from=$&tpre to=$&treset
  meas tran pmin min v(inp) from=$&tpre to=$&treset
  meas tran nmax max v(inn) from=$&tpre to=$&treset
  meas tran nmin min v(inn) from=$&tpre to=$&treset
  let kp = max(abs(pmax - p0), abs(pmin - p0))
  let kn = max(abs(nmax - n0), abs(nmin - n0))
  let kick = max(kick, max(kp, kn))
  meas tran d0 find vdiff at=$&tpre
  meas tran d1 find vdiff at=$&tend
  meas tran d2 find vdiff at=$&treset
  let kickdiff = max(kickdiff, max(abs(d1 - d0), abs(d2 - d0)))
  let k = k + 1
end

* average supply over four strobes
meas tran iavg avg i(Vdut) from=34u to=50u

* leakage alone, clk high after a decision and clk low
meas tran ihigh avg i(Vdut) from=47u to=47.9u
meas tran ilow avg i(Vdut) from=49u to=49.9u
let static_na = -min(ihigh, ilow) * 1e9

let resolve_ns = worst * 1e9
let kickback_mv = kick * 1e3
let kickback_diff_mv = kickdiff * 1e3
let supply_na = -iavg * 1e9
echo "resolve_ns = $&resolve_ns"
echo "wrong_decisions = $&wrong"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "supply_na = $&supply_na"
echo "static_na = $&static_na"
.endc
.end
