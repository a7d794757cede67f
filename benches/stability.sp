* integrator loop stability
.param vdd=1.2

* supply and bias
vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn vsum vmid lr_bias

* auto-zero with reset for 2 us, then the integrating phase
vphase phase 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xiaz azb phase vdd 0 sg13g2_inv_1
xiazb az azb vdd 0 sg13g2_inv_1
xirst rstb phase vdd 0 sg13g2_inv_1
xirstb rst rstb vdd 0 sg13g2_inv_1

* lr_integrator, rebuilt from the same parts so that the loop can be opened at the amplifier input
.subckt loop vdd vss vbp vbn vsum vmid az rst rstb sum ain out mid cs=1p cl=300f cint=1p nb=2
XPHASES vdd vss az hold holdb closed open lr_phases
XAMP vdd vss vbp vbn vsum ain out hold holdb lr_amp nb={nb}
XCINT sum plate cap_cmim w={sqrt(cint/1.5e-15)*1u} l={sqrt(cint/1.5e-15)*1u}
XWPLATE plate vss cparasitic c=2f
XSOUT plate out closed open vdd vss lr_tgate mult=8
XSHOLD plate reset hold holdb vdd vss lr_tgate mult=4
XSRESET reset sum rst rstb vdd vss lr_tgate mult=4
* sampling capacitors with their bottom plates on a driver, and the next stage
csample sum bottom {cs}
rsample bottom 0 1k
cload out 0 {cl}
.ends loop

* Twin loops for Middlebrook double injection at the amplifier input, voltage tones into one and current tones into
* the other. An operating point cannot carry the charge that auto-zero leaves on the floating gates, so the loops are
* auto-zeroed and released in a transient, and fifteen tones on a 250 kHz grid are read over exactly one 4 us period
* of the integrating phase. Loop 1 is int1 of the current modulator with C_S1 + C_S2 + C_S3, next stage and adder.
* Loops 2 and 3 are the small integrators with their lightest loads, which give the highest loop bandwidth.
* Voltage tones grow with frequency up to 1.6 mV, and tight tolerances keep the solver's error below the tones.
* A current ramp before the tones moves each voltage-injected output by about 0.15 V for the low-frequency gain.
xvolt1 vdd 0 vbp vbn vsum vmid az rst rstb vsum1 vain1 vout1 vmid1 loop cs=20.1p cl=1.2p cint=6p nb=8
bvinj1 vmid1 vsum1 v = u(time-3u)*(0.0001*sin(1.5708e+06*(time-3u)+0.500) + 0.0002*sin(3.14159e+06*(time-3u)+2.000) + 0.0003*sin(4.71239e+06*(time-3u)+4.500) + 0.0004*sin(6.28319e+06*(time-3u)+1.717) + 0.0006*sin(9.42478e+06*(time-3u)+5.434) + 0.0008*sin(1.25664e+07*(time-3u)+0.585) + 0.0012*sin(1.88496e+07*(time-3u)+2.887) + 0.0016*sin(2.51327e+07*(time-3u)+2.340) + 0.0016*sin(3.76991e+07*(time-3u)+5.265) + 0.0016*sin(5.02655e+07*(time-3u)+3.077) + 0.0016*sin(7.53982e+07*(time-3u)+2.211) + 0.0016*sin(1.00531e+08*(time-3u)+6.025) + 0.0016*sin(1.50796e+08*(time-3u)+2.561) + 0.0016*sin(2.01062e+08*(time-3u)+5.251) + 0.0016*sin(3.14159e+08*(time-3u)+1.211))
vvsense1 vmid1 vain1 0
iramp1 0 vsum1 pwl(0 0 2.1u 0 2.11u 1.5u 2.9u 1.5u 2.91u 0)
xcurr1 vdd 0 vbp vbn vsum vmid az rst rstb isum1 iain1 iout1 imid1 loop cs=20.1p cl=1.2p cint=6p nb=8
vireturn1 imid1 isum1 0
visense1 imid1 iain1 0
biinj1 0 imid1 i = u(time-3u)*(4.712e-09*sin(1.5708e+06*(time-3u)+0.500) + 9.425e-09*sin(3.14159e+06*(time-3u)+2.000) + 1.414e-08*sin(4.71239e+06*(time-3u)+4.500) + 1.885e-08*sin(6.28319e+06*(time-3u)+1.717) + 2.827e-08*sin(9.42478e+06*(time-3u)+5.434) + 3.77e-08*sin(1.25664e+07*(time-3u)+0.585) + 5.655e-08*sin(1.88496e+07*(time-3u)+2.887) + 7.54e-08*sin(2.51327e+07*(time-3u)+2.340) + 1.131e-07*sin(3.76991e+07*(time-3u)+5.265) + 1.508e-07*sin(5.02655e+07*(time-3u)+3.077) + 2.262e-07*sin(7.53982e+07*(time-3u)+2.211) + 3.016e-07*sin(1.00531e+08*(time-3u)+6.025) + 4.524e-07*sin(1.50796e+08*(time-3u)+2.561) + 6.032e-07*sin(2.01062e+08*(time-3u)+5.251) + 9.425e-07*sin(3.14159e+08*(time-3u)+1.211))

xvolt2 vdd 0 vbp vbn vsum vmid az rst rstb vsum2 vain2 vout2 vmid2 loop cs=100f cl=300f cint=1p nb=2
bvinj2 vmid2 vsum2 v = u(time-3u)*(0.0001*sin(1.5708e+06*(time-3u)+0.500) + 0.0002*sin(3.14159e+06*(time-3u)+2.000) + 0.0003*sin(4.71239e+06*(time-3u)+4.500) + 0.0004*sin(6.28319e+06*(time-3u)+1.717) + 0.0006*sin(9.42478e+06*(time-3u)+5.434) + 0.0008*sin(1.25664e+07*(time-3u)+0.585) + 0.0012*sin(1.88496e+07*(time-3u)+2.887) + 0.0016*sin(2.51327e+07*(time-3u)+2.340) + 0.0016*sin(3.76991e+07*(time-3u)+5.265) + 0.0016*sin(5.02655e+07*(time-3u)+3.077) + 0.0016*sin(7.53982e+07*(time-3u)+2.211) + 0.0016*sin(1.00531e+08*(time-3u)+6.025) + 0.0016*sin(1.50796e+08*(time-3u)+2.561) + 0.0016*sin(2.01062e+08*(time-3u)+5.251) + 0.0016*sin(3.14159e+08*(time-3u)+1.211))
vvsense2 vmid2 vain2 0
iramp2 0 vsum2 pwl(0 0 2.1u 0 2.11u 0.25u 2.9u 0.25u 2.91u 0)
xcurr2 vdd 0 vbp vbn vsum vmid az rst rstb isum2 iain2 iout2 imid2 loop cs=100f cl=300f cint=1p nb=2
vireturn2 imid2 isum2 0
visense2 imid2 iain2 0
biinj2 0 imid2 i = u(time-3u)*(2.356e-10*sin(1.5708e+06*(time-3u)+0.500) + 4.712e-10*sin(3.14159e+06*(time-3u)+2.000) + 7.069e-10*sin(4.71239e+06*(time-3u)+4.500) + 9.425e-10*sin(6.28319e+06*(time-3u)+1.717) + 1.414e-09*sin(9.42478e+06*(time-3u)+5.434) + 1.885e-09*sin(1.25664e+07*(time-3u)+0.585) + 2.827e-09*sin(1.88496e+07*(time-3u)+2.887) + 3.77e-09*sin(2.51327e+07*(time-3u)+2.340) + 5.655e-09*sin(3.76991e+07*(time-3u)+5.265) + 7.54e-09*sin(5.02655e+07*(time-3u)+3.077) + 1.131e-08*sin(7.53982e+07*(time-3u)+2.211) + 1.508e-08*sin(1.00531e+08*(time-3u)+6.025) + 2.262e-08*sin(1.50796e+08*(time-3u)+2.561) + 3.016e-08*sin(2.01062e+08*(time-3u)+5.251) + 4.712e-08*sin(3.14159e+08*(time-3u)+1.211))

xvolt3 vdd 0 vbp vbn vsum vmid az rst rstb vsum3 vain3 vout3 vmid3 loop cs=100f cl=300f cint=400f nb=2
bvinj3 vmid3 vsum3 v = u(time-3u)*(0.0001*sin(1.5708e+06*(time-3u)+0.500) + 0.0002*sin(3.14159e+06*(time-3u)+2.000) + 0.0003*sin(4.71239e+06*(time-3u)+4.500) + 0.0004*sin(6.28319e+06*(time-3u)+1.717) + 0.0006*sin(9.42478e+06*(time-3u)+5.434) + 0.0008*sin(1.25664e+07*(time-3u)+0.585) + 0.0012*sin(1.88496e+07*(time-3u)+2.887) + 0.0016*sin(2.51327e+07*(time-3u)+2.340) + 0.0016*sin(3.76991e+07*(time-3u)+5.265) + 0.0016*sin(5.02655e+07*(time-3u)+3.077) + 0.0016*sin(7.53982e+07*(time-3u)+2.211) + 0.0016*sin(1.00531e+08*(time-3u)+6.025) + 0.0016*sin(1.50796e+08*(time-3u)+2.561) + 0.0016*sin(2.01062e+08*(time-3u)+5.251) + 0.0016*sin(3.14159e+08*(time-3u)+1.211))
vvsense3 vmid3 vain3 0
iramp3 0 vsum3 pwl(0 0 2.1u 0 2.11u 0.1u 2.9u 0.1u 2.91u 0)
xcurr3 vdd 0 vbp vbn vsum vmid az rst rstb isum3 iain3 iout3 imid3 loop cs=100f cl=300f cint=400f nb=2
vireturn3 imid3 isum3 0
visense3 imid3 iain3 0
biinj3 0 imid3 i = u(time-3u)*(2.356e-10*sin(1.5708e+06*(time-3u)+0.500) + 4.712e-10*sin(3.14159e+06*(time-3u)+2.000) + 7.069e-10*sin(4.71239e+06*(time-3u)+4.500) + 9.425e-10*sin(6.28319e+06*(time-3u)+1.717) + 1.414e-09*sin(9.42478e+06*(time-3u)+5.434) + 1.885e-09*sin(1.25664e+07*(time-3u)+0.585) + 2.827e-09*sin(1.88496e+07*(time-3u)+2.887) + 3.77e-09*sin(2.51327e+07*(time-3u)+2.340) + 5.655e-09*sin(3.76991e+07*(time-3u)+5.265) + 7.54e-09*sin(5.02655e+07*(time-3u)+3.077) + 1.131e-08*sin(7.53982e+07*(time-3u)+2.211) + 1.508e-08*sin(1.00531e+08*(time-3u)+6.025) + 2.262e-08*sin(1.50796e+08*(time-3u)+2.561) + 3.016e-08*sin(2.01062e+08*(time-3u)+5.251) + 4.712e-08*sin(3.14159e+08*(time-3u)+1.211))

.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
.control
save v(vain1) v(vsum1) v(vain2) v(vsum2) v(vain3) v(vsum3) i(visense1) i(vireturn1) i(visense2) i(vireturn2) i(visense3) i(vireturn3) v(vout1) v(vout2) v(vout3)
tran 0.5n 8u 0 0.5n

* amplifier gain from the ramp
meas tran out1a find v(vout1) at=2.4u
meas tran out1b find v(vout1) at=2.85u
meas tran in1a find v(vain1) at=2.4u
meas tran in1b find v(vain1) at=2.85u
meas tran out2a find v(vout2) at=2.4u
meas tran out2b find v(vout2) at=2.85u
meas tran in2a find v(vain2) at=2.4u
meas tran in2b find v(vain2) at=2.85u
meas tran out3a find v(vout3) at=2.4u
meas tran out3b find v(vout3) at=2.85u
meas tran in3a find v(vain3) at=2.4u
meas tran in3b find v(vain3) at=2.85u
let gain1 = 20*log10(abs((out1b - out1a)/(in1b - in1a)))
let gain2 = 20*log10(abs((out2b - out2a)/(in2b - in2a)))
let gain3 = 20*log10(abs((out3b - out3a)/(in3b - in3a)))
let dc_gain = min(min(gain1, gain2), gain3)
print gain1 gain2 gain3
set dc_gain_text = "$&dc_gain"

* tones over one period
linearize v(vain1) v(vsum1) v(vain2) v(vsum2) v(vain3) v(vsum3) i(visense1) i(vireturn1) i(visense2) i(vireturn2) i(visense3) i(vireturn3)
let first = 8000
let last = 15999
let nw = last - first + 1
let tw = time[first,last]
let raw = v(vain1)[first,last]
let va1 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = v(vsum1)[first,last]
let vs1 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = i(visense1)[first,last]
let ia1 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = i(vireturn1)[first,last]
let is1 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = v(vain2)[first,last]
let va2 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = v(vsum2)[first,last]
let vs2 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = i(visense2)[first,last]
let ia2 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = i(vireturn2)[first,last]
let is2 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = v(vain3)[first,last]
let va3 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = v(vsum3)[first,last]
let vs3 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = i(visense3)[first,last]
let ia3 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
let raw = i(vireturn3)[first,last]
let is3 = raw - raw[0] - (raw[nw-1] - raw[0])*(tw - tw[0])/(tw[nw-1] - tw[0])
set ks = ( 1 2 3 4 6 8 12 16 24 32 48 64 96 128 200 )
let nk = 15
let freq = vector(nk)
let mag1 = vector(nk)
let mag2 = vector(nk)
let mag3 = vector(nk)
let re1 = vector(nk)
let re2 = vector(nk)
let re3 = vector(nk)
let im1 = vector(nk)
let im2 = vector(nk)
let im3 = vector(nk)
let idx = 0
foreach k $ks
  let w = 2*pi*$k*250e3
  let c = cos(w*tw)
  let s = sin(w*tw)
  let freq[idx] = $k*250e3
  let xa = mean(va1*c) - j(mean(va1*s))
  let xs = mean(vs1*c) - j(mean(vs1*s))
  let tv = -xs/xa
  let xa = mean(ia1*c) - j(mean(ia1*s))
  let xs = mean(is1*c) - j(mean(is1*s))
  let ti = xs/xa
  let tt = (tv*ti - 1)/(tv + ti + 2)
  let mag1[idx] = mag(tt)
  let re1[idx] = real(tt)
  let im1[idx] = imag(tt)
  let xa = mean(va2*c) - j(mean(va2*s))
  let xs = mean(vs2*c) - j(mean(vs2*s))
  let tv = -xs/xa
  let xa = mean(ia2*c) - j(mean(ia2*s))
  let xs = mean(is2*c) - j(mean(is2*s))
  let ti = xs/xa
  let tt = (tv*ti - 1)/(tv + ti + 2)
  let mag2[idx] = mag(tt)
  let re2[idx] = real(tt)
  let im2[idx] = imag(tt)
  let xa = mean(va3*c) - j(mean(va3*s))
  let xs = mean(vs3*c) - j(mean(vs3*s))
  let tv = -xs/xa
  let xa = mean(ia3*c) - j(mean(ia3*s))
  let xs = mean(is3*c) - j(mean(is3*s))
  let ti = xs/xa
  let tt = (tv*ti - 1)/(tv + ti + 2)
  let mag3[idx] = mag(tt)
  let re3[idx] = real(tt)
  let im3[idx] = imag(tt)
  let idx = idx + 1
end

* unity-gain crossing of each loop
let ph1 = 180/pi*cph(re1 + j(im1))
let k = 0
let ugf1 = 0
let pm1 = 0
while k < nk - 1
  if mag1[k] >= 1 & mag1[k+1] < 1
    let frac = ln(mag1[k])/(ln(mag1[k]) - ln(mag1[k+1]))
    let ugf1 = freq[k]*exp(frac*ln(freq[k+1]/freq[k]))
    let pm1 = 180 + ph1[k] + frac*(ph1[k+1] - ph1[k])
  end
  let k = k + 1
end
let ph2 = 180/pi*cph(re2 + j(im2))
let k = 0
let ugf2 = 0
let pm2 = 0
while k < nk - 1
  if mag2[k] >= 1 & mag2[k+1] < 1
    let frac = ln(mag2[k])/(ln(mag2[k]) - ln(mag2[k+1]))
    let ugf2 = freq[k]*exp(frac*ln(freq[k+1]/freq[k]))
    let pm2 = 180 + ph2[k] + frac*(ph2[k+1] - ph2[k])
  end
  let k = k + 1
end
let ph3 = 180/pi*cph(re3 + j(im3))
let k = 0
let ugf3 = 0
let pm3 = 0
while k < nk - 1
  if mag3[k] >= 1 & mag3[k+1] < 1
    let frac = ln(mag3[k])/(ln(mag3[k]) - ln(mag3[k+1]))
    let ugf3 = freq[k]*exp(frac*ln(freq[k+1]/freq[k]))
    let pm3 = 180 + ph3[k] + frac*(ph3[k+1] - ph3[k])
  end
  let k = k + 1
end
print freq mag1 ph1 mag2 ph2 mag3 ph3
print pm1 pm2 pm3 ugf1 ugf2 ugf3

* worst loop
let worst = pm1
let ugf = ugf1
if pm2 < worst
  let worst = pm2
  let ugf = ugf2
end
if pm3 < worst
  let worst = pm3
  let ugf = ugf3
end
let ugf_mhz = ugf/1e6
if ugf1 = 0 | ugf2 = 0 | ugf3 = 0
  echo "a loop gain never crossed unity on the tone grid"
  quit 1
end
echo "phase_margin_deg = $&worst"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $dc_gain_text"
let int1_pm_deg = pm1
let int1_ugf_mhz = ugf1/1e6
echo "int1_phase_margin_deg = $&int1_pm_deg"
echo "int1_ugf_mhz = $&int1_ugf_mhz"
.endc
.end
