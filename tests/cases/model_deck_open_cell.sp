Craholt model bench deck reading

.include model_level_open.spice
.param vin = 0.3
.param held_level = 0.3

xdut vin vout sample enable vdda 0 sample_hold
.end
