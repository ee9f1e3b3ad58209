* vref_ok

* Every gate on vref, vdd or ok tunnels (about 28 pA per um of gate length for a
* narrow nMOS at 0.6 V at ff_70C, over 1 nA per um at 1.32 V), so devices with a large
* gate voltage are short, and the long devices are the diodes and the mirror.

.subckt vref_ok vref ok vdd vss

* reference current, falls as vref rises
* diode 0.15u x 300u: sets about 0.4 nA at vref = 0.6 V at ff_70C; a shorter diode
* raises the static current in proportion
xmpd p1 p1 vdd vdd sg13_lv_pmos w=0.15u l=300u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 0.15u x 160u: with the diode, gives the reference the same vref dependence over the
* corners as the sense stack below; long, so that at vref = 0 it limits the reference
* to 5 nA at ff_70C
xmpr vss vref p1 vdd sg13_lv_pmos w=0.15u l=160u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* mirror onto x, 1:1, the same size as the diode
xmpm c p1 vdd vdd sg13_lv_pmos w=0.15u l=300u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* cascode 0.15u x 5u, gate on vref: keeps the swing of x off the mirror's drain, whose
* gate capacitance to p1 is about 0.3 pF. With 1u the swing kicked p1 and the transient
* stopped on a time step too small at the trip.
xmpc x vref c vdd sg13_lv_pmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sense stack: gate on vref over a diode
* 0.15u x 5u: short, since its gate sits 0.6 V above its channel once x is low (0.07 nA
* of tunnelling at ff_70C); the diode below sets the current
xmng x vref n1 vss sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* diode 0.15u x 400u: carries the mirrored current at 0.1 V at ff_70C; longer raises the
* threshold at ff_70C but also the low level of x, and the leakage of the next stage
xmnd n1 n1 nr vss sg13_lv_nmos w=0.15u l=400u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* hysteresis: one more diode in the stack while ok is low, shorted once ok is high
* 0.15u x 10u: raises the rising threshold by 35 to 90 mV over the corners
xmnr nr nr vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* switch 0.15u x 0.13u, the smallest gate on ok: 0.13 nA of tunnelling at ff_70C
xmns nr ok vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* restoring stage, y high once vref is valid
* pMOS 0.15u x 0.5u: its gate is low once vref is valid, so short keeps its tunnelling
* into x small (7 pA at ff_70C)
xmp2 y x vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* four nMOS 0.15u x 0.13u in series: the minimum-length device leaks least (0.29 nA at
* ff_70C against 1.1 nA for 0.15u x 10u) and the stack cuts the leakage with x at 0.1 V
xmn2a y x s1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2b s1 x s2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2c s2 x s3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn2d s3 x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* second stage, w low once vref is valid, with a guard on vref
* While vdd ramps with vref at 0, x lags vdd and y may follow vdd. The pull-down of w
* passes through three nMOS with their gates on vref, so it is off then, and the
* capacitor holds w with vdd, which holds ok low. Three in series leak about 40 pA at
* ff_70C; one leaked 0.29 nA and let w fall in 45 us, and ok rose to vdd.
* pMOS 0.15u x 1u: off once vref is valid, long enough to leak 30 pA at ff_70C
xmp3 w y vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* nMOS 0.15u x 0.13u each: the gate of the first is at vdd once vref is valid
xmn3 w y g1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn3a g1 vref g2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn3b g2 vref g3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn3c g3 vref vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 20 fF MIM from w to vdd, against about 3 fF to vss
xcw w vdd cap_cmim w=3.6u l=3.6u

* output on vdd
xout ok w vdd vss sg13g2_inv_1

.ends vref_ok
