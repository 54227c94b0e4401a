* Drawn core: phase shifter, tank bank and output buffer
.subckt biops_core vcc gnd vbn in_p in_n vtune tank_p tank_n out_p out_n gate0 gate1 vbank
xshift vcc gnd vbn in_p in_n vtune tank_p tank_n phase_shifter
xbank gnd tank_p tank_n gate0 gate1 vbank tank_bank
xbuffer vcc gnd vbn tank_p tank_n out_p out_n output_buffer
.ends biops_core
