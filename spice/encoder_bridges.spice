* bridges between the kit cells and the encoder's RTL
* one threshold, so that no input is ever unknown, and near-zero delays, because the RTL's
* own delay carries the clock-to-output time less that of these bridges and the output cells
.model encoder_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model encoder_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)
