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

* fitted to the EM runs of drawn coils and transformers
* rskin and lskin carry the skin effect, so the inductance at DC is
* l + lskin and the resistance at high frequency is r0 + rskin
.subckt em_coil p n sub l=300p r0=0.6 rskin=2 lskin=30p
+ cw=3f cp=12f rp=200 cn=10f rn=300
lmain p a {l}
r0 a b {r0}
rskin b n {rskin}
lskin b n {lskin}
cw p n {cw}
cp p pe {cp}
rp pe sub {rp}
cn n ne {cn}
rn ne sub {rn}
.ends em_coil

* the coupling k sits on l1 and l2 alone, dotted at p1 and p2
.subckt em_xfmr p1 n1 p2 n2 sub l1=380p r01=0.8 rskin1=2 lskin1=40p
+ l2=410p r02=0.9 rskin2=2 lskin2=40p k=0.65 cwp=4f cwn=4f
+ cp1=12f rp1=200 cn1=12f rn1=200 cp2=12f rp2=200 cn2=12f rn2=200
l1 p1 a1 {l1}
r01 a1 b1 {r01}
rskin1 b1 n1 {rskin1}
lskin1 b1 n1 {lskin1}
l2 p2 a2 {l2}
r02 a2 b2 {r02}
rskin2 b2 n2 {rskin2}
lskin2 b2 n2 {lskin2}
kwind l1 l2 {k}
cwp p1 p2 {cwp}
cwn n1 n2 {cwn}
cp1 p1 pe1 {cp1}
rp1 pe1 sub {rp1}
cn1 n1 ne1 {cn1}
rn1 ne1 sub {rn1}
cp2 p2 pe2 {cp2}
rp2 pe2 sub {rp2}
cn2 n2 ne2 {cn2}
rn2 ne2 sub {rn2}
.ends em_xfmr

* two windings leaving the tap t, which c reaches through a lead
* k couples l1 and l2 alone, both dotted at t
.subckt em_tap c a b sub l0=25p r0=0.3 l1=360p r01=0.7 rskin1=2.5
+ lskin1=40p l2=400p r02=0.8 rskin2=3 lskin2=45p k=0.6 cab=10f
+ cc=20f rc=5 ct=15f rt=10 ca=30f ra=20 cb=40f rb=8
l0 c j0 {l0}
r0 j0 t {r0}
l1 t j1 {l1}
r01 j1 s1 {r01}
rskin1 s1 a {rskin1}
lskin1 s1 a {lskin1}
l2 t j2 {l2}
r02 j2 s2 {r02}
rskin2 s2 b {rskin2}
lskin2 s2 b {lskin2}
kwind l1 l2 {k}
cab a b {cab}
cc c ce {cc}
rc ce sub {rc}
ct t te {ct}
rt te sub {rt}
ca a ae {ca}
ra ae sub {ra}
cb b be {cb}
rb be sub {rb}
.ends em_tap
