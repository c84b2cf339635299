* lumped coil and transformer models, Q = 12 at 30 GHz

* the loss sits in rloss across the inductance, so the series metal
* resistance stays small and an emitter coil drops almost nothing at DC.
* rloss is solved so that rmetal and rloss together give exactly qcoil.
.subckt coil p n sub l=100p qcoil=12 fq=30g rsheet=2 cend=2f
.param rmetal={rsheet*l/1n} x={6.2831853*fq*l} a={rmetal/x}
.param rloss={2*a*x/(sqrt(1-4*a*(a-1/qcoil))-1)}
lmain p mid {l}
rloss p mid {rloss}
rmetal mid n {rmetal}
cp p sub {cend*l/100p}
cn n sub {cend*l/100p}
.ends coil

* two coupled windings, each built as coil above, with the
* inter-winding capacitance split between the two ends
.subckt xfmr p1 n1 p2 n2 sub l1=100p l2=100p k=0.5
+ qcoil=12 fq=30g rsheet=2 cend=2f cwind=1.5f
.param rmetal1={rsheet*l1/1n} x1={6.2831853*fq*l1} a1={rmetal1/x1}
.param rmetal2={rsheet*l2/1n} x2={6.2831853*fq*l2} a2={rmetal2/x2}
.param rloss1={2*a1*x1/(sqrt(1-4*a1*(a1-1/qcoil))-1)}
.param rloss2={2*a2*x2/(sqrt(1-4*a2*(a2-1/qcoil))-1)}
.param cw={cwind*sqrt(l1*l2)/100p}
l1 p1 mid1 {l1}
rloss1 p1 mid1 {rloss1}
rmetal1 mid1 n1 {rmetal1}
l2 p2 mid2 {l2}
rloss2 p2 mid2 {rloss2}
rmetal2 mid2 n2 {rmetal2}
kwind l1 l2 {k}
cp1 p1 sub {cend*l1/100p}
cn1 n1 sub {cend*l1/100p}
cp2 p2 sub {cend*l2/100p}
cn2 n2 sub {cend*l2/100p}
cwp p1 p2 {cw/2}
cwn n1 n2 {cw/2}
.ends xfmr
