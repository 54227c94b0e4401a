* Drawn core: phase shifter with output buffer
.subckt biops_core vcc gnd vbn in_p in_n vtune tank_p tank_n out_p out_n
xshift vcc gnd vbn in_p in_n vtune tank_p tank_n phase_shifter
xbuffer vcc gnd vbn tank_p tank_n out_p out_n output_buffer
.ends biops_core
