rtrim: charge per chip against a steady line, every trim code
* Each code gets its own decode and four strings: a line that changes sign every chip and a steady one, each from
* both sides of the 10 mV differential pair so that the switches' charge cancels. Every string ends in a held
* virtual ground at vcm and is blanked as in the core, 2.5 ns either side of each chip edge.
* charge<c> is the alternating line's charge per chip over the steady line's, over chips 4 to 9.
.include ../spice/rtrim.spice
.include ../spice/trimdec.spice
.param vdd=1.8

vdda vdda 0 {vdd}
vcm vcm 0 0.6

* blank pair drive, 2.5 ns either side of each chip edge after chip 0's, break before make as switchdrv does
* conn opens 0.15 ns into the blank and tovcm closes 0.25 ns later; at the blank's end the order reverses
vconn conn 0 pwl(0.00n 0 22.90n 0 23.00n {vdd} 37.65n {vdd} 37.75n 0 42.90n 0 43.00n {vdd} 57.65n {vdd} 
+ 57.75n 0 62.90n 0 63.00n {vdd} 77.65n {vdd} 77.75n 0 82.90n 0 83.00n {vdd} 97.65n {vdd} 97.75n 0 102.90n 0 
+ 103.00n {vdd} 117.65n {vdd} 117.75n 0 122.90n 0 123.00n {vdd} 137.65n {vdd} 137.75n 0 142.90n 0 
+ 143.00n {vdd} 157.65n {vdd} 157.75n 0 162.90n 0 163.00n {vdd} 177.65n {vdd} 177.75n 0 182.90n 0 
+ 183.00n {vdd} 197.65n {vdd} 197.75n 0 202.90n 0 203.00n {vdd} 217.65n {vdd} 217.75n 0 222.90n 0 
+ 223.00n {vdd})
vtovcm tovcm 0 pwl(0.00n {vdd} 22.65n {vdd} 22.75n 0 37.90n 0 38.00n {vdd} 42.65n {vdd} 42.75n 0 57.90n 0 
+ 58.00n {vdd} 62.65n {vdd} 62.75n 0 77.90n 0 78.00n {vdd} 82.65n {vdd} 82.75n 0 97.90n 0 98.00n {vdd} 
+ 102.65n {vdd} 102.75n 0 117.90n 0 118.00n {vdd} 122.65n {vdd} 122.75n 0 137.90n 0 138.00n {vdd} 
+ 142.65n {vdd} 142.75n 0 157.90n 0 158.00n {vdd} 162.65n {vdd} 162.75n 0 177.90n 0 178.00n {vdd} 
+ 182.65n {vdd} 182.75n 0 197.90n 0 198.00n {vdd} 202.65n {vdd} 202.75n 0 217.90n 0 218.00n {vdd} 
+ 222.65n {vdd} 222.75n 0)
bconn_b conn_b 0 v = {vdd} - v(conn)
btovcm_b tovcm_b 0 v = {vdd} - v(tovcm)

* line, 5 mV a side, changing sign 0.5 ns after every clock edge
vsign sign 0 pulse(1 -1 20.5n 1n 1n 19n 40n)
bline_p altp 0 v = 0.6 + 5m*v(sign)
bline_n altn 0 v = 0.6 - 5m*v(sign)
vsteady_p steadyp 0 0.605
vsteady_n steadyn 0 0.595

.subckt chipcharge trim0 trim1 trim2 trim3 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign dq_alt dq_steady vcm vdda
xdecode trim0 trim1 trim2 trim3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 trimdec

* 1 kOhm line resistors
rap altp inap 1k
ran altn inan 1k
rsp steadyp insp 1k
rsn steadyn insn 1k

xalt_p inap outap vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 rtrim
xalt_n inan outan vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 rtrim
xsteady_p insp outsp vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 rtrim
xsteady_n insn outsn vcm conn conn_b tovcm tovcm_b sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdda 0 rtrim

* held virtual grounds
vap outap vcm 0
van outan vcm 0
vsp outsp vcm 0
vsn outsn vcm 0

* half the differential current, signed by the line, in nA
balt dq_alt 0 v = 0.5e9*(i(vap) - i(van))*v(sign)
bsteady dq_steady 0 v = 0.5e9*(i(vsp) - i(vsn))
.ends chipcharge

xcode0 0 0 0 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa0 qs0 vcm vdda chipcharge
xcode1 vdda 0 0 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa1 qs1 vcm vdda chipcharge
xcode2 0 vdda 0 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa2 qs2 vcm vdda chipcharge
xcode3 vdda vdda 0 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa3 qs3 vcm vdda chipcharge
xcode4 0 0 vdda 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa4 qs4 vcm vdda chipcharge
xcode5 vdda 0 vdda 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa5 qs5 vcm vdda chipcharge
xcode6 0 vdda vdda 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa6 qs6 vcm vdda chipcharge
xcode7 vdda vdda vdda 0 conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa7 qs7 vcm vdda chipcharge
xcode8 0 0 0 vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa8 qs8 vcm vdda chipcharge
xcode9 vdda 0 0 vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa9 qs9 vcm vdda chipcharge
xcode10 0 vdda 0 vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa10 qs10 vcm vdda chipcharge
xcode11 vdda vdda 0 vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa11 qs11 vcm vdda chipcharge
xcode12 0 0 vdda vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa12 qs12 vcm vdda chipcharge
xcode13 vdda 0 vdda vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa13 qs13 vcm vdda chipcharge
xcode14 0 vdda vdda vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa14 qs14 vcm vdda chipcharge
xcode15 vdda vdda vdda vdda conn conn_b tovcm tovcm_b altp altn steadyp steadyn sign qa15 qs15 vcm vdda chipcharge

* the sign flips during the blank, while every string is off its summing node
.tran 0.1n 222n
.save v(qa0) v(qs0) v(qa1) v(qs1) v(qa2) v(qs2) v(qa3) v(qs3) v(qa4) v(qs4) v(qa5) v(qs5) v(qa6) v(qs6) v(qa7) v(qs7)
+ v(qa8) v(qs8) v(qa9) v(qs9) v(qa10) v(qs10) v(qa11) v(qs11) v(qa12) v(qs12) v(qa13) v(qs13) v(qa14) v(qs14) v(qa15) v(qs15)
.meas tran alt0 integ v(qa0) from=100n to=220n
.meas tran steady0 integ v(qs0) from=100n to=220n
.meas tran charge0 param='alt0/steady0'
.meas tran alt1 integ v(qa1) from=100n to=220n
.meas tran steady1 integ v(qs1) from=100n to=220n
.meas tran charge1 param='alt1/steady1'
.meas tran alt2 integ v(qa2) from=100n to=220n
.meas tran steady2 integ v(qs2) from=100n to=220n
.meas tran charge2 param='alt2/steady2'
.meas tran alt3 integ v(qa3) from=100n to=220n
.meas tran steady3 integ v(qs3) from=100n to=220n
.meas tran charge3 param='alt3/steady3'
.meas tran alt4 integ v(qa4) from=100n to=220n
.meas tran steady4 integ v(qs4) from=100n to=220n
.meas tran charge4 param='alt4/steady4'
.meas tran alt5 integ v(qa5) from=100n to=220n
.meas tran steady5 integ v(qs5) from=100n to=220n
.meas tran charge5 param='alt5/steady5'
.meas tran alt6 integ v(qa6) from=100n to=220n
.meas tran steady6 integ v(qs6) from=100n to=220n
.meas tran charge6 param='alt6/steady6'
.meas tran alt7 integ v(qa7) from=100n to=220n
.meas tran steady7 integ v(qs7) from=100n to=220n
.meas tran charge7 param='alt7/steady7'
.meas tran alt8 integ v(qa8) from=100n to=220n
.meas tran steady8 integ v(qs8) from=100n to=220n
.meas tran charge8 param='alt8/steady8'
.meas tran alt9 integ v(qa9) from=100n to=220n
.meas tran steady9 integ v(qs9) from=100n to=220n
.meas tran charge9 param='alt9/steady9'
.meas tran alt10 integ v(qa10) from=100n to=220n
.meas tran steady10 integ v(qs10) from=100n to=220n
.meas tran charge10 param='alt10/steady10'
.meas tran alt11 integ v(qa11) from=100n to=220n
.meas tran steady11 integ v(qs11) from=100n to=220n
.meas tran charge11 param='alt11/steady11'
.meas tran alt12 integ v(qa12) from=100n to=220n
.meas tran steady12 integ v(qs12) from=100n to=220n
.meas tran charge12 param='alt12/steady12'
.meas tran alt13 integ v(qa13) from=100n to=220n
.meas tran steady13 integ v(qs13) from=100n to=220n
.meas tran charge13 param='alt13/steady13'
.meas tran alt14 integ v(qa14) from=100n to=220n
.meas tran steady14 integ v(qs14) from=100n to=220n
.meas tran charge14 param='alt14/steady14'
.meas tran alt15 integ v(qa15) from=100n to=220n
.meas tran steady15 integ v(qs15) from=100n to=220n
.meas tran charge15 param='alt15/steady15'
.meas tran charge_min param='min(min(min(min(charge0, charge1), min(charge2, charge3)), min(min(charge4, charge5), min(charge6, charge7))), min(min(min(charge8, charge9), min(charge10, charge11)), min(min(charge12, charge13), min(charge14, charge15))))'
.end
