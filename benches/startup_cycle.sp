* bias generator power cycles and brown-outs: a settled block loses its supply and gets it back in 1 us, Gear integration
* The supply ramps in 1 us and holds for 100 us. It then falls in 10 us to 0, 0.3, 0.5 and 0.75 V in turn, stays
* there for 20 us, returns in 1 us and holds for 60 us each time, and last falls to 0.7 V for 5 us.
Vdd vdd 0 PWL(0 0 1u {vdd} 101u {vdd} 111u 0 131u 0 132u {vdd}
+ 192u {vdd} 202u 0.3 222u 0.3 223u {vdd}
+ 283u {vdd} 293u 0.5 313u 0.5 314u {vdd}
+ 374u {vdd} 384u 0.75 404u 0.75 405u {vdd}
+ 465u {vdd} 475u 0.7 480u 0.7 481u {vdd})
Xdut vdd 0 isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 isrc2 isrc3 bias_generator

* sinks held at 0.6 V, sources at vdd - 0.6 V from vdd, as in the start-up bench
Vsnk0 isnk0 0 0.6
Vsnk1 isnk1 0 0.6
Vsnk2 isnk2 0 0.6
Vsnk3 isnk3 0 0.6
Vsrc0 vdd isrc0 0.6
Vsrc1 vdd isrc1 0.6
Vsrc2 vdd isrc2 0.6
Vsrc3 vdd isrc3 0.6

* reltol = 1e-4 because start-ups at the default have ended in false states of the res_xhigh_po nodes, and uic
* starts from a discharged block: the operating point at vdd = 0 can put F thousands of volts below ground, a
* solution of the res_xhigh_po body expression.
* abstol = 10 pA and vntol = 10 uV: with the defaults (1 pA, 1 uV) a 1 ms ramp at ss 125 C spent up to 600
* CPU-s crossing vdd = 0.6 to 0.7 V, and every figure agreed within 0.5 us and 5e-5 of the outputs. A vntol of
* 100 uV ended in a false state (8.6 uA at ss -40 C 1.2 V, 1 ms ramp).
.option method=gear maxord=2 reltol=1e-4 abstol=1e-11 vntol=1e-5
.control
tran 0.5u 541u 0 0.5u uic
set numdgt=15
wrdata outputs.dat v(vdd) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3)
.endc
.end
