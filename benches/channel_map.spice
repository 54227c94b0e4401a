* Channel map: the tank state for the LO at flo_ghz, the same at every corner. State 0 has
* every bank switch off and serves the top of the band. State 2 (bit 1 alone) is left out:
* its small switch (Q about 3) costs more arc than its capacitance gains, so state 1 reads
* more above 25.1 GHz and state 3 more below. band (0 to 3) forces a state.
.param band=-1
.param map_state={flo_ghz >= 27.15 ? 0 : (flo_ghz >= 25.1 ? 1 : 3)}
.param state={band < 0 ? map_state : band}
.param sbit0={state-2*floor(state/2)} sbit1={floor(state/2)-2*floor(state/4)}
