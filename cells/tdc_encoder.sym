v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -670 60 650 {}
L 4 -80 -640 -60 -640 {}
B 5 -82.5 -642.5 -77.5 -637.5 {name=T0 dir=in}
T {T0} -55 -646 0 0 0.2 0.2 {}
L 4 80 -640 60 -640 {}
B 5 77.5 -642.5 82.5 -637.5 {name=T1 dir=in}
T {T1} 55 -646 0 1 0.2 0.2 {}
L 4 -80 -600 -60 -600 {}
B 5 -82.5 -602.5 -77.5 -597.5 {name=T2 dir=in}
T {T2} -55 -606 0 0 0.2 0.2 {}
L 4 80 -600 60 -600 {}
B 5 77.5 -602.5 82.5 -597.5 {name=T3 dir=in}
T {T3} 55 -606 0 1 0.2 0.2 {}
L 4 -80 -560 -60 -560 {}
B 5 -82.5 -562.5 -77.5 -557.5 {name=T4 dir=in}
T {T4} -55 -566 0 0 0.2 0.2 {}
L 4 80 -560 60 -560 {}
B 5 77.5 -562.5 82.5 -557.5 {name=T5 dir=in}
T {T5} 55 -566 0 1 0.2 0.2 {}
L 4 -80 -520 -60 -520 {}
B 5 -82.5 -522.5 -77.5 -517.5 {name=T6 dir=in}
T {T6} -55 -526 0 0 0.2 0.2 {}
L 4 80 -520 60 -520 {}
B 5 77.5 -522.5 82.5 -517.5 {name=T7 dir=in}
T {T7} 55 -526 0 1 0.2 0.2 {}
L 4 -80 -480 -60 -480 {}
B 5 -82.5 -482.5 -77.5 -477.5 {name=T8 dir=in}
T {T8} -55 -486 0 0 0.2 0.2 {}
L 4 80 -480 60 -480 {}
B 5 77.5 -482.5 82.5 -477.5 {name=T9 dir=in}
T {T9} 55 -486 0 1 0.2 0.2 {}
L 4 -80 -440 -60 -440 {}
B 5 -82.5 -442.5 -77.5 -437.5 {name=T10 dir=in}
T {T10} -55 -446 0 0 0.2 0.2 {}
L 4 80 -440 60 -440 {}
B 5 77.5 -442.5 82.5 -437.5 {name=T11 dir=in}
T {T11} 55 -446 0 1 0.2 0.2 {}
L 4 -80 -400 -60 -400 {}
B 5 -82.5 -402.5 -77.5 -397.5 {name=T12 dir=in}
T {T12} -55 -406 0 0 0.2 0.2 {}
L 4 80 -400 60 -400 {}
B 5 77.5 -402.5 82.5 -397.5 {name=T13 dir=in}
T {T13} 55 -406 0 1 0.2 0.2 {}
L 4 -80 -360 -60 -360 {}
B 5 -82.5 -362.5 -77.5 -357.5 {name=T14 dir=in}
T {T14} -55 -366 0 0 0.2 0.2 {}
L 4 80 -360 60 -360 {}
B 5 77.5 -362.5 82.5 -357.5 {name=T15 dir=in}
T {T15} 55 -366 0 1 0.2 0.2 {}
L 4 -80 -320 -60 -320 {}
B 5 -82.5 -322.5 -77.5 -317.5 {name=T16 dir=in}
T {T16} -55 -326 0 0 0.2 0.2 {}
L 4 80 -320 60 -320 {}
B 5 77.5 -322.5 82.5 -317.5 {name=T17 dir=in}
T {T17} 55 -326 0 1 0.2 0.2 {}
L 4 -80 -280 -60 -280 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=T18 dir=in}
T {T18} -55 -286 0 0 0.2 0.2 {}
L 4 80 -280 60 -280 {}
B 5 77.5 -282.5 82.5 -277.5 {name=T19 dir=in}
T {T19} 55 -286 0 1 0.2 0.2 {}
L 4 -80 -240 -60 -240 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=T20 dir=in}
T {T20} -55 -246 0 0 0.2 0.2 {}
L 4 80 -240 60 -240 {}
B 5 77.5 -242.5 82.5 -237.5 {name=T21 dir=in}
T {T21} 55 -246 0 1 0.2 0.2 {}
L 4 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=T22 dir=in}
T {T22} -55 -206 0 0 0.2 0.2 {}
L 4 80 -200 60 -200 {}
B 5 77.5 -202.5 82.5 -197.5 {name=T23 dir=in}
T {T23} 55 -206 0 1 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=T24 dir=in}
T {T24} -55 -166 0 0 0.2 0.2 {}
L 4 80 -160 60 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=T25 dir=in}
T {T25} 55 -166 0 1 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=T26 dir=in}
T {T26} -55 -126 0 0 0.2 0.2 {}
L 4 80 -120 60 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=T27 dir=in}
T {T27} 55 -126 0 1 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=T28 dir=in}
T {T28} -55 -86 0 0 0.2 0.2 {}
L 4 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=T29 dir=in}
T {T29} 55 -86 0 1 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=T30 dir=in}
T {T30} -55 -46 0 0 0.2 0.2 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=T31 dir=in}
T {T31} 55 -46 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=T32 dir=in}
T {T32} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=T33 dir=in}
T {T33} 55 -6 0 1 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=T34 dir=in}
T {T34} -55 34 0 0 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=T35 dir=in}
T {T35} 55 34 0 1 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=T36 dir=in}
T {T36} -55 74 0 0 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=T37 dir=in}
T {T37} 55 74 0 1 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=T38 dir=in}
T {T38} -55 114 0 0 0.2 0.2 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=T39 dir=in}
T {T39} 55 114 0 1 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=T40 dir=in}
T {T40} -55 154 0 0 0.2 0.2 {}
L 4 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=T41 dir=in}
T {T41} 55 154 0 1 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=T42 dir=in}
T {T42} -55 194 0 0 0.2 0.2 {}
L 4 80 200 60 200 {}
B 5 77.5 197.5 82.5 202.5 {name=T43 dir=in}
T {T43} 55 194 0 1 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=T44 dir=in}
T {T44} -55 234 0 0 0.2 0.2 {}
L 4 80 240 60 240 {}
B 5 77.5 237.5 82.5 242.5 {name=T45 dir=in}
T {T45} 55 234 0 1 0.2 0.2 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=T46 dir=in}
T {T46} -55 274 0 0 0.2 0.2 {}
L 4 80 280 60 280 {}
B 5 77.5 277.5 82.5 282.5 {name=T47 dir=in}
T {T47} 55 274 0 1 0.2 0.2 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=T48 dir=in}
T {T48} -55 314 0 0 0.2 0.2 {}
L 4 80 320 60 320 {}
B 5 77.5 317.5 82.5 322.5 {name=T49 dir=in}
T {T49} 55 314 0 1 0.2 0.2 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=T50 dir=in}
T {T50} -55 354 0 0 0.2 0.2 {}
L 4 80 360 60 360 {}
B 5 77.5 357.5 82.5 362.5 {name=T51 dir=in}
T {T51} 55 354 0 1 0.2 0.2 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=T52 dir=in}
T {T52} -55 394 0 0 0.2 0.2 {}
L 4 80 400 60 400 {}
B 5 77.5 397.5 82.5 402.5 {name=T53 dir=in}
T {T53} 55 394 0 1 0.2 0.2 {}
L 4 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=REF dir=in}
T {REF} -55 434 0 0 0.2 0.2 {}
L 4 80 440 60 440 {}
B 5 77.5 437.5 82.5 442.5 {name=CK dir=in}
T {CK} 55 434 0 1 0.2 0.2 {}
L 4 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=CODE0 dir=out}
T {CODE0} -55 474 0 0 0.2 0.2 {}
L 4 80 480 60 480 {}
B 5 77.5 477.5 82.5 482.5 {name=CODE1 dir=out}
T {CODE1} 55 474 0 1 0.2 0.2 {}
L 4 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=CODE2 dir=out}
T {CODE2} -55 514 0 0 0.2 0.2 {}
L 4 80 520 60 520 {}
B 5 77.5 517.5 82.5 522.5 {name=CODE3 dir=out}
T {CODE3} 55 514 0 1 0.2 0.2 {}
L 4 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=CODE4 dir=out}
T {CODE4} -55 554 0 0 0.2 0.2 {}
L 4 80 560 60 560 {}
B 5 77.5 557.5 82.5 562.5 {name=CODE5 dir=out}
T {CODE5} 55 554 0 1 0.2 0.2 {}
L 4 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=CODE6 dir=out}
T {CODE6} -55 594 0 0 0.2 0.2 {}
L 4 80 600 60 600 {}
B 5 77.5 597.5 82.5 602.5 {name=VDD dir=inout}
T {VDD} 55 594 0 1 0.2 0.2 {}
L 4 -80 640 -60 640 {}
B 5 -82.5 637.5 -77.5 642.5 {name=VSS dir=inout}
T {VSS} -55 634 0 0 0.2 0.2 {}
T {@symname} -50 655 0 0 0.25 0.25 {}
T {@name} -50 -695 0 0 0.25 0.25 {}
