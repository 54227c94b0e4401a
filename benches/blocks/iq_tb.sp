* I/Q generator testbench for input_buffer and polyphase, run by hand from this folder
* Put the kit's corner .lib lines, .temp and .param vdd (as a signoff run deck has them) above this line.
.include ../../blocks/input_buffer.spice
.include ../../blocks/polyphase.spice

* supplies, one per block
Vcc_buf vcc_buf 0 {vdd}
Vcc_pp vcc_pp 0 {vdd}
Vcc_load vcc_load 0 {vdd}

* bias reference
Iref vcc_load vbn 100u
XMref vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u

* 2 x 50 ohm LO source, frequency and amplitude are set in the control loop
Vlo_p src_p 0 dc 0 sin(0 0.2 28e9)
Vlo_n src_n 0 dc 0 sin(0 -0.2 28e9)
Rsrc_p src_p lo_p 50
Rsrc_n src_n lo_n 50

Xbuf vcc_buf 0 vbn lo_p lo_n out_p out_n input_buffer
Xpp vcc_pp 0 vbn out_p out_n i_p i_n q_p q_n polyphase

* quadrant selector load, I side: one pair on, one pair off
XQion_a sel_ia i_p sel_ie 0 npn13G2 Nx=4
XQion_b sel_ib i_n sel_ie 0 npn13G2 Nx=4
XMion sel_ie vbn 0 0 sg13_lv_nmos w=300u l=0.5u ng=30
XRion_a vcc_load sel_ia 0 rppd w=3u l=2.043u
XRion_b vcc_load sel_ib 0 rppd w=3u l=2.043u
XQioff_a sel_ia i_n sel_ie_off 0 npn13G2 Nx=4
XQioff_b sel_ib i_p sel_ie_off 0 npn13G2 Nx=4
XMioff sel_ie_off 0 0 0 sg13_lv_nmos w=300u l=0.5u ng=30
* start-up path for the off pair, self-heating can stall at zero current
Rioff sel_ie_off 0 1meg

* quadrant selector load, Q side
XQqon_a sel_qa q_p sel_qe 0 npn13G2 Nx=4
XQqon_b sel_qb q_n sel_qe 0 npn13G2 Nx=4
XMqon sel_qe vbn 0 0 sg13_lv_nmos w=300u l=0.5u ng=30
XRqon_a vcc_load sel_qa 0 rppd w=3u l=2.043u
XRqon_b vcc_load sel_qb 0 rppd w=3u l=2.043u
XQqoff_a sel_qa q_n sel_qe_off 0 npn13G2 Nx=4
XQqoff_b sel_qb q_p sel_qe_off 0 npn13G2 Nx=4
XMqoff sel_qe_off 0 0 0 sg13_lv_nmos w=300u l=0.5u ng=30
Rqoff sel_qe_off 0 1meg

.control
set num_threads=1

* operating point
op
let ibuf = -i(vcc_buf)*1000
let ipp = -i(vcc_pp)*1000
echo "supply mA: input_buffer $&ibuf polyphase $&ipp"
print v(vbn) v(out_p) v(xbuf.col_p) v(xbuf.tail) v(xpp.bias) v(xpp.tail_i) v(i_p) v(q_p)

* transients, Fourier sums over whole cycles from 0.6 ns to 1.2 ns
save v(out_p) v(out_n) v(i_p) v(i_n) v(q_p) v(q_n) v(xpp.base_ip) v(xpp.base_in) v(xpp.base_qp) v(xpp.base_qn)
foreach freq 24.25e9 27e9 29.5e9
  foreach vpp 0.2 0.4 0.6
    let amp = $vpp/2
    alter @vlo_p[sin] = [ 0 $&amp $freq ]
    let amp = -$vpp/2
    alter @vlo_n[sin] = [ 0 $&amp $freq ]
    tran 0.25p 1.2n 0 1p
    linearize
    let w = 2*pi*$freq
    let ncyc = floor(0.6e-9*$freq)
    let t1 = 1.2e-9
    let t0 = t1 - ncyc/$freq
    let win = (time ge t0) and (time lt t1)
    let cw = cos(w*time)*win
    let sw = sin(w*time)*win
    let c3 = cos(3*w*time)*win
    let s3 = sin(3*w*time)*win
    let vi = v(i_p) - v(i_n)
    let vq = v(q_p) - v(q_n)
    let vbi = v(xpp.base_ip) - v(xpp.base_in)
    let vbq = v(xpp.base_qp) - v(xpp.base_qn)
    let vo = v(out_p) - v(out_n)
    let zi = mean(vi*cw) - j(mean(vi*sw))
    let zq = mean(vq*cw) - j(mean(vq*sw))
    let zbi = mean(vbi*cw) - j(mean(vbi*sw))
    let zbq = mean(vbq*cw) - j(mean(vbq*sw))
    let zo1 = mean(vo*cw) - j(mean(vo*sw))
    let zo3 = mean(vo*c3) - j(mean(vo*s3))
    * Q lags I by 90 degrees when ph(zi/zq) is +90 degrees
    let phase_err = ph(zi/zq)*180/pi - 90
    let amp_ratio = db(mag(zi)/mag(zq))
    let phase_err_in = ph(zbi/zbq)*180/pi - 90
    let amp_ratio_in = db(mag(zbi)/mag(zbq))
    * fundamental peak-to-peak, differential
    let i_vpp = 4*mag(zi)/mean(win)
    let q_vpp = 4*mag(zq)/mean(win)
    let in_vpp = 4*mag(zbi)/mean(win)
    let buf_vpp = 4*mag(zo1)/mean(win)
    let h3 = 100*mag(zo3)/mag(zo1)
    echo "f=$freq drive=$vpp phase_err=$&phase_err deg amp_ratio=$&amp_ratio dB i_vpp=$&i_vpp q_vpp=$&q_vpp"
    echo "    limiter inputs: phase_err=$&phase_err_in deg amp_ratio=$&amp_ratio_in dB vpp=$&in_vpp"
    echo "    filter input: vpp=$&buf_vpp h3=$&h3 %"
    destroy all
  end
end
.endc

.end
