* Core to VDD level shifter trip

* next stage of every output, 10 fF and a thick-oxide inverter
.subckt lu_load VDD VSS out_h
cwire out_h VSS 10f
XMP nxt out_h VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN nxt out_h VSS VSS sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* ramp the core supply slowly once VDD is up
vcore vcore 0 pwl(0 0 10u 0 25u {vdd_core})

* tie the input to the core supply at the corner's VDD
vdda vdda 0 pwl(0 0 5u {vdd})
rina vcore ina 1k
xa vdda vcore 0 ina outa level_up
xla vdda 0 outa lu_load

* same at the highest VDD
* The leaker's gate drive grows with VDD - VDD_CORE, so the trip is highest here.
vddb vddb 0 pwl(0 0 5u 3.6)
rinb vcore inb 1k
xb vddb vcore 0 inb outb level_up
xlb vddb 0 outb lu_load

.csparam vsupply={vdd}

.control
let vh = vsupply/2
set vhs = "$&vh"
echo "corner supplies: vdd = $&vsupply, second instance at 3.6 V"

* limit the step to 20 ns, about 1.5 mV of core ramp
tran 20n 30u
echo "transient done"

* core supply at which a high input first passes
meas tran trip_a find v(vcore) when v(outa)=$vhs rise=1
meas tran trip_b find v(vcore) when v(outb)=1.8 rise=1
let core_trip_v = max(trip_a, trip_b)
let core_trip_low_v = min(trip_a, trip_b)
echo "core_trip_v = $&core_trip_v"
echo "core_trip_low_v = $&core_trip_low_v"
.endc
.end
