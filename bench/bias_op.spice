VIEL bias operating point from zero current

* Load with the reference diode and its 16 mirror gates.
vaux rail 0 {vaux}
vpin rail vbias 0
xdiode load load rail rail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
xmirror 0 load rail rail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=16 ad=2 as=2 pd=9 ps=9
vmeas load ibn 0
xbias vbias 0 vbias 0 ibn pgate ngate viel_bias

* Start from the zero-current state.
.nodeset v(ngate)=0 v(xbias.cascode)=0 v(xbias.kick)=0 v(xbias.degen)=0 v(xbias.tap)=0
.nodeset v(pgate)={vaux}

.control
set num_threads=1
save i(vmeas) i(vpin)

* Keep -1 if the operating point fails, which is outside every window.
let ib_ua = -1
let iaux_ua = -1
op
let ib_ua = i(vmeas)*1e6
let iaux_ua = (i(vpin) + i(vmeas))*1e6

echo "ib_ua = $&ib_ua"
echo "iaux_ua = $&iaux_ua"
.endc
.end
