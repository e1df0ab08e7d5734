Nutrex noise: output current noise of outa from 1 Hz to 10 MHz, code 32, outa at 0.65 V
.include ip/nutrex.spice

* supply, also the input source of .noise, which needs its ac value
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 1

* trim pins, code 32
Vt0 p0 0 0
Vt1 p1 0 0
Vt2 p2 0 0
Vt3 p3 0 0
Vt4 p4 0 0
Vt5 p5 0 {vdd}
Rt0 p0 t0 1k
Rt1 p1 t1 1k
Rt2 p2 t2 1k
Rt3 p3 t3 1k
Rt4 p4 t4 1k
Rt5 p5 t5 1k

* output compliance, outa's current through Vsense
Vsense outa xa 0
Roa xa qa 100
Voa qa 0 0.65
Vob qb 0 0.65
Rob outb qb 100

* outa's current as a voltage, 1 V/A
Hsense sense 0 Vsense 1

Xdut vdd 0 outa outb t0 t1 t2 t3 t4 t5 nutrex

* KLU has no noise analysis: the sparse solver runs it.
.option sparse

.control
op
let iop_ua = i(Vsense)*1e6
echo "iout_op_ua = $&iop_ua"

* spectrum, 20 points a decade
noise v(sense) Vsup dec 20 1 10meg
setplot noise1
wrdata noise_spectrum onoise_spectrum
let f1k = frequency[60]
let f100k = frequency[100]
let d1k = onoise_spectrum[60]*1e12
let d100k = onoise_spectrum[100]*1e12

* densities only where the points fall on 1 kHz and 100 kHz
if abs(f1k - 1e3) < 1e-3
  echo "noise_1khz_pa = $&d1k"
end
if abs(f100k - 1e5) < 1e-1
  echo "noise_100khz_pa = $&d100k"
end

* integrated from 10 Hz to 1 MHz
noise v(sense) Vsup dec 20 10 1meg
setplot noise4
let total_na = onoise_total*1e9
echo "noise_na_rms = $&total_na"
.endc
.end
