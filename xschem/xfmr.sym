v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist xfmr l1=@l1 l2=@l2 k=@k"
template="name=T1
spiceprefix=X
l1=100p
l2=100p
k=0.5
"
}
V {}
S {}
E {}
L 4 -20 -30 -20 -20 {}
L 4 -20 20 -20 30 {}
L 4 20 -30 20 -20 {}
L 4 20 20 20 30 {}
A 4 -20 -15 5 270 180 {}
A 4 -20 -5 5 270 180 {}
A 4 -20 5 5 270 180 {}
A 4 -20 15 5 270 180 {}
A 4 20 -15 5 90 180 {}
A 4 20 -5 5 90 180 {}
A 4 20 5 5 90 180 {}
A 4 20 15 5 90 180 {}
L 4 -2 -20 -2 20 {}
L 4 2 -20 2 20 {}
B 5 -22.5 -32.5 -17.5 -27.5 {name=p1 dir=inout}
B 5 -22.5 27.5 -17.5 32.5 {name=n1 dir=inout}
B 5 17.5 -32.5 22.5 -27.5 {name=p2 dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=n2 dir=inout}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=sub dir=inout}
T {@name} 30 -30 0 0 0.2 0.2 {}
T {l1=@l1 l2=@l2 k=@k} 30 35 0 0 0.2 0.2 {}
