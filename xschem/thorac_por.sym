v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=AC_P dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=AC_N dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=RST dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=EN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM dir=in}
T {AC_P} -75 -26 0 0 0.2 0.2 {}
T {AC_N} -75 -6 0 0 0.2 0.2 {}
T {TRIM} -75 34 0 0 0.2 0.2 {}
T {RST} 75 -26 0 1 0.2 0.2 {}
T {EN} 75 -6 0 1 0.2 0.2 {}
T {VDD} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 44 0 0 0.2 0.2 {}
T {@symname} -40 20 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
