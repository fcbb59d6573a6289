v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 60 60 60 {}
L 4 -60 -100 -60 60 {}
L 4 60 -100 60 60 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=fin dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=p dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=modin dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=rstb dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=fo dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=modout dir=out}
T {@symname} -30 -96 0 0 0.25 0.25 {}
T {@name} 20 -120 0 0 0.2 0.2 {}
T {vdd} -55 -86 0 0 0.15 0.15 {}
T {vss} -55 -66 0 0 0.15 0.15 {}
T {fin} -55 -46 0 0 0.15 0.15 {}
T {p} -55 -26 0 0 0.15 0.15 {}
T {modin} -55 -6 0 0 0.15 0.15 {}
T {rst} -55 14 0 0 0.15 0.15 {}
T {rstb} -55 34 0 0 0.15 0.15 {}
T {fo} 55 -46 0 1 0.15 0.15 {}
T {modout} 55 -6 0 1 0.15 0.15 {}
