Nutrex trim arrays: each bit alone into sa and sb against 2^k units of one typed finger, leakage into vg at codes 0 and 63 (x0 to x5, xoff, xon nutrex_trim)
.param ifinger={5u/65} vsd=0.32
Vsup vdd 0 {vdd}

* gate line: one mirror finger as a diode at its share of the code-32 reference branch
* (5 uA over 49 + 16 fingers), buffered as the OTA drives it, so that the leakage of eight
* copies into vg does not move it
Iref vgr 0 {ifinger}
XMR vgr vgr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Evg vg 0 vgr 0 1

* drains at the mirror fingers' V_SD in the core (0.32 V at tt in the bias bench)
Vd d 0 {vdd-vsd}

* one unit finger of the same geometry: two units
XMU du vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Vu du d 0

* one copy a bit with only that bit on, one with every bit off and one with every bit on
X0 vdd 0 vg sa0 sb0 vdd 0 0 0 0 0 nutrex_trim
X1 vdd 0 vg sa1 sb1 0 vdd 0 0 0 0 nutrex_trim
X2 vdd 0 vg sa2 sb2 0 0 vdd 0 0 0 nutrex_trim
X3 vdd 0 vg sa3 sb3 0 0 0 vdd 0 0 nutrex_trim
X4 vdd 0 vg sa4 sb4 0 0 0 0 vdd 0 nutrex_trim
X5 vdd 0 vg sa5 sb5 0 0 0 0 0 vdd nutrex_trim
Xoff vdd 0 vgoff saoff sboff 0 0 0 0 0 0 nutrex_trim
Vgoff vg vgoff 0
Xon vdd 0 vgon saon sbon vdd vdd vdd vdd vdd vdd nutrex_trim
Vgon vg vgon 0
Va0 sa0 d 0
Vb0 sb0 d 0
Va1 sa1 d 0
Vb1 sb1 d 0
Va2 sa2 d 0
Vb2 sb2 d 0
Va3 sa3 d 0
Vb3 sb3 d 0
Va4 sa4 d 0
Vb4 sb4 d 0
Va5 sa5 d 0
Vb5 sb5 d 0
Vaoff saoff d 0
Vboff sboff d 0
Vaon saon d 0
Vbon sbon d 0

.control
op

* errors in trim steps (one unit, half the typed finger) and against each bit's own weight
let unit = i(Vu)/2
let worst_step = 0
let worst_weight = 0
let worst_ab = 0
foreach k 0 1 2 3 4 5
  let ideal = unit*2^$k
  let ia = i(Va{$k})
  let ib = i(Vb{$k})
  let step = 100*max(abs(ia - ideal), abs(ib - ideal))/unit
  let weight = 100*max(abs(ia - ideal), abs(ib - ideal))/ideal
  let ab = 100*abs(ia/ib - 1)
  echo "step_error_pct_bit$k = $&step"
  if step > worst_step
    let worst_step = step
  end
  if weight > worst_weight
    let worst_weight = weight
  end
  if ab > worst_ab
    let worst_ab = ab
  end
end

* every bit off
let unit_na = 1e9*unit
let leak_na = 1e9*max(i(Vaoff), i(Vboff))
let leak_step_pct = 100*max(i(Vaoff), i(Vboff))/unit
let vg_v = v(vg)
echo "unit_na = $&unit_na"
echo "step_error_pct = $&worst_step"
echo "weight_error_pct = $&worst_weight"
echo "ab_error_pct = $&worst_ab"
echo "off_leak_na = $&leak_na"
echo "off_leak_step_pct = $&leak_step_pct"
echo "vg_v = $&vg_v"

* leakage into vg at codes 0 and 63, positive into vg
let vg_leak_c0 = -1e9*i(Vgoff)
let vg_leak_c63 = -1e9*i(Vgon)
let vg_leak = max(abs(vg_leak_c0), abs(vg_leak_c63))
echo "vg_leak_c0_na = $&vg_leak_c0"
echo "vg_leak_c63_na = $&vg_leak_c63"
echo "vg_leak_na = $&vg_leak"
.endc
.end
