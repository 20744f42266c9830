* Period jitter estimate from noise analysis

* This is an estimate. ngspice has no periodic noise analysis and its devices
* are silent in transient, so the noise is taken at held operating points and
* scripts/jitter.py turns the spectra into one period.
* Each comparator is held at its own trip point. Its noise at y over the DC gain
* is the input noise at the crossing, and over the slope I/C a timing error.
* The branch currents are held with tri and dummy at VDD/2. Their noise, as a
* charge error over each half period, over I is a timing error.
* A trip at vh that comes dh late raises the peak by s*dh, so the rise it ends
* and the fall that follows are both dh longer. With dl likewise at vl, the
* period between two vh trips is T + dh(k) + 2*dl(k) + dh(k+1), and the worse
* of this and its mirror between vl trips is printed.
* The sweeps start at 100 Hz, so noise slower than about 10^4 periods counts as
* drift. The three parts are taken as independent, which drops the correlation
* of vh, vl and vmid through the ladder.

* supply, enable and code 24
vsup VDD 0 {vdd}
ren VDD en_h 1k
rb5 t5 0 1k
rb4 t4 VDD 1k
rb3 t3 VDD 1k
rb2 t2 0 1k
rb1 t1 0 1k
rb0 t0 0 1k

* reference, bias and core
xlad VDD 0 en_h vh vmid vl ladder
xref VDD 0 en_h vmid pcas rtop pg reference
xres VDD 0 rtop t0 t1 t2 t3 t4 t5 trim_res
xbias VDD 0 en_h pg pcas ncas nbias pbias bias
xcore VDD 0 en_h pg pcas ncas php phpb phn phnb tri dummy core

* charge onto tri, discharge out of dummy
vphp php 0 0
vphpb phpb 0 {vdd}
vphn phn 0 0
vphnb phnb 0 {vdd}

* tri and dummy held at VDD/2
* The buffer is left out and dummy is held by a source, so both branch currents
* are seen in one solve with their correlation through the shared reference.
vtri tri 0 dc {vdd/2} ac 0
vdum dummy 0 dc {vdd/2}

* branch currents as voltages, 1 V per A
hcharge ich 0 vtri 1
hdummy idum 0 vdum 1
hdummyneg idumneg 0 vdum -1

* comparators on their own held inputs
xch VDD 0 en_h nbias th vh set_h comp_h
xcl VDD 0 en_h pbias tl vl rst_h comp_l
vth th 0 dc {0.75*vdd} ac 0
vtl tl 0 dc {0.25*vdd} ac 0

* lone resistors without current for the noise check
xrcheckp rcp 0 0 rppd w=1u l=84.45u
ircheckp 0 rcp dc 0 ac 0
xrcheckh rch 0 0 rhigh w=1u l=169u
ircheckh 0 rch dc 0 ac 0
bkelvin kelvin 0 v=temper+273.15

* Start the operating point near the running reference
* From a start at 0 V the trim network's extracted units meet a singular matrix, and
* gmin and source stepping fail until ngspice falls back to a transient operating point.
.nodeset v(pg)={vdd-0.78} v(rtop)={vdd/2} v(vmid)={vdd/2} v(xref.nd)={vdd-0.28} v(xref.load)={vdd-0.77}
+ v(xref.ntb)=0.63 v(xref.tail)={vdd/2-0.75} v(xref.comp)={vdd/2} v(pcas)={vdd-1.12} v(ncas)=1.0 v(nbias)=0.67
+ v(pbias)={vdd-0.72}
.option itl1=1000

.control
* Abort instead of falling back to a transient operating point
optran 1 1 1 0 1n 0

* operating point
op
let half = v(vdd)/2
let icharge = i(vtri)
let idischarge = -i(vdum)
let regulation = abs(v(rtop) - v(vmid))
if icharge < 1e-6 or idischarge < 1e-6 or regulation > 0.01
  echo "Error: reference not regulating (rtop - vmid = $&regulation V, charge $&icharge A)"
end
set halfs = "$&half"
let vhigh = v(vh)
let vlow = v(vl)
let from_h = vhigh - 0.02
let to_h = vhigh + 0.02
let from_l = vlow - 0.02
let to_l = vlow + 0.02
set from_hs = "$&from_h"
set to_hs = "$&to_h"
set from_ls = "$&from_l"
set to_ls = "$&to_l"
let kt4 = 4*1.380649e-23*v(kelvin)
set kt4s = "$&kt4"
echo "i_charge = $&icharge" > operating.txt
echo "i_discharge = $&idischarge" >> operating.txt
echo "v_high = $&vhigh" >> operating.txt
echo "v_low = $&vlow" >> operating.txt

* trip points at y = VDD/2
dc vth $from_hs $to_hs 100u
meas dc trip_h when v(xch.y)=$halfs
set trip_hs = "$&trip_h"
dc vtl $from_ls $to_ls 100u
meas dc trip_l when v(xcl.y)=$halfs
set trip_ls = "$&trip_l"
alter vth dc = $trip_hs
alter vtl dc = $trip_ls
echo "trip_h = $trip_hs" >> operating.txt
echo "trip_l = $trip_ls" >> operating.txt

* tri capacitance, core and both comparator inputs
alter @vtri[acmag] = 1
alter @vth[acmag] = 1
alter @vtl[acmag] = 1
ac lin 1 1meg 1meg
let cap = -imag(i(vtri) + i(vth) + i(vtl))/(2*pi*frequency)
let cap_pf = cap*1e12
echo "capacitance = $&cap" >> operating.txt
echo "cap_pf = $&cap_pf"
alter @vtri[acmag] = 0
alter @vth[acmag] = 0
alter @vtl[acmag] = 0

* comparator noise at y, input at the held source
* ngspice aborts a noise run whose input source has no AC value, so each run
* sets the magnitude of its own input and clears it afterwards.
alter @vth[acmag] = 1
noise v(xch.y) vth dec 20 100 10g
setplot previous
wrdata noise_comp_h.txt onoise_spectrum inoise_spectrum
alter @vth[acmag] = 0
alter @vtl[acmag] = 1
noise v(xcl.y) vtl dec 20 100 10g
setplot previous
wrdata noise_comp_l.txt onoise_spectrum inoise_spectrum
alter @vtl[acmag] = 0

* sum and difference of the branch currents
alter @vtri[acmag] = 1
noise v(ich,idum) vtri dec 20 100 1g
setplot previous
wrdata noise_sum.txt onoise_spectrum
noise v(ich,idumneg) vtri dec 20 100 1g
setplot previous
wrdata noise_diff.txt onoise_spectrum
alter @vtri[acmag] = 0

* thermal noise of the lone resistors over 4kT
alter @ircheckp[acmag] = 1
noise v(rcp) ircheckp dec 1 1k 10k
setplot previous
let ratio = onoise_spectrum[0]*inoise_spectrum[0]/$kt4s
echo "rppd_noise_ratio = $&ratio" >> operating.txt
alter @ircheckp[acmag] = 0
alter @ircheckh[acmag] = 1
noise v(rch) ircheckh dec 1 1k 10k
setplot previous
let ratio = onoise_spectrum[0]*inoise_spectrum[0]/$kt4s
echo "rhigh_noise_ratio = $&ratio" >> operating.txt
alter @ircheckh[acmag] = 0
.endc
.end
