* PMU SUPPLIES AND REFERENCE
* The reference sleeps while reference_request is low and settles to 0.1 mV in exactly the 5 us
* that the sequencer allows, a single pole of tau = 5 us / ln(vin / 0.1 mV) driven from 0 V.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}

breference_target reference_target 0 v = {vin} * v(reference_request) / {vddd}
rreference_pole reference_target reference_pole 1k
creference_pole reference_pole 0 {5u / ln(vin / 1e-4) / 1k}
ereference reference 0 reference_pole 0 1
rreference reference vin 5k
