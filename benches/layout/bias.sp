Bias line wake-up from en

* steady supply and the fixture's reference, 0.5 V across 10 kohm of res_high_po mirrored into iref
vdd vdd 0 {vdd}
vref nref 0 0.5
xrref nref nsense 0 sky130_fd_pr__res_high_po_0p69 l=20.12
vsense nsense 0 0
fref 0 iref vsense 1

* en rises at 100 ns through 1 kohm with a 100 ps edge
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
ren ens en 1k

* outputs held at the common-mode reference, halfway between vdd and the 0.39 V pedestal
vop outp 0 {(vdd + 0.39) / 2}
von outn 0 {(vdd + 0.39) / 2}

xdut iref en outp outn vg vbp vbl vlo vbn vdd 0 bias

* vg: each side's 3 kohm gate resistor into 1.06 pF, the coupling capacitor (0.62 pF, whose RF port
* the source holds), the shunt capacitor (0.29 pF) and M1's gate (0.16 pF)
xrgp vg gp 0 sky130_fd_pr__res_high_po_0p69 l=5.25
xrgn vg gn 0 sky130_fd_pr__res_high_po_0p69 l=5.25
cgp gp 0 1.06p
cgn gn 0 1.06p
cwg vg 0 10f

* vbl: both MPL gates in saturation
cbl vbl 0 7.6p

* vlo: each side's 5 kohm gate resistor into 3.9 pF, two LO coupling units (1.82 pF each, LO ports
* held) and two switch gates (0.28 pF)
xrqp vlo glp 0 sky130_fd_pr__res_high_po_0p69 l=16.4
xrqn vlo gln 0 sky130_fd_pr__res_high_po_0p69 l=16.4
cglp glp 0 3.9p
cgln gln 0 3.9p
cwl vlo 0 10f

* vbn: both follower sink gates
cbn vbn 0 3.9p

* vbp: both bleed gates, not measured because the held outputs leave the loop open
cbp vbp 0 0.6p

.control
set num_threads=1
save v(vg) v(vbl) v(vlo) v(vbn) v(vbp) v(en)
tran 0.5n 1.6u 0 1n

* settle each line to 1% of its level over the last 100 ns
let wake = 0
foreach line vg vbl vlo vbn
    meas tran {$line}_final avg v($line) from=1.5u to=1.6u
    let error = abs(v($line) / {$line}_final - 1)
    meas tran {$line}_settled when error=0.01 cross=last
    let line_ns = ({$line}_settled - 100n) * 1e9
    echo "{$line}_ns = $&line_ns"
    if line_ns > wake
        let wake = line_ns
    end
end
let wake_ns = wake
echo "wake_ns = $&wake_ns"
.endc
.end
