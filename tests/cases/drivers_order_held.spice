order of the reference lines against a word line, held
* ideal edges: WROW at 1 ns to 4 ns, the lines up by 1.3 ns and down at 6 ns,
* the word line up from 1.5 ns and its far end below 0.3 V by 4.6 ns
Vwrow wrow0 0 pwl(0 0 0.95n 0 1.05n 1.8 3.95n 1.8 4.05n 0)
Vref ref0 0 pwl(0 0 1.1n 0 1.2n 1.8 6n 1.8 6.1n 0)
Rref ref0 ref0_u0 1
Cref ref0_u0 0 1f
Vtim tim0 0 pwl(0 0 1.1n 0 1.2n 1.8 6n 1.8 6.1n 0)
Rtim tim0 tim0_u0 1
Ctim tim0_u0 0 1f
Vwwl wwl0_0 0 pwl(0 0 1.5n 0 1.7n 1.8 4.3n 1.8 4.5n 0)
Rwwl wwl0_0 wwl0_16 1
Cwwl wwl0_16 0 1f
.control
set num_threads=1
tran 5p 8n
meas tran wrow_up when v(wrow0)=0.9 rise=1
meas tran wrow_down when v(wrow0)=0.9 fall=1
meas tran wwl_near_on when v(wwl0_0)=0.3 rise=1
meas tran wwl_far_off when v(wwl0_16)=0.3 fall=1
meas tran ref_far_up when v(ref0_u0)=1.62 rise=1
meas tran tim_far_up when v(tim0_u0)=1.62 rise=1
meas tran ref_near_down when v(ref0)=1.62 fall=1
meas tran tim_near_down when v(tim0)=1.62 fall=1
let ref_up_t = (ref_far_up - wrow_up) * 1e9
echo "ref_up_ns = $&ref_up_t"
let tim_up_t = (tim_far_up - wrow_up) * 1e9
echo "tim_up_ns = $&tim_up_t"
let wwl_on_t = (wwl_near_on - wrow_up) * 1e9
echo "wwl_on_ns = $&wwl_on_t"
let wwl_off_t = (wwl_far_off - wrow_down) * 1e9
echo "wwl_off_ns = $&wwl_off_t"
let ref_down_t = (ref_near_down - wrow_down) * 1e9
echo "ref_down_ns = $&ref_down_t"
let tim_down_t = (tim_near_down - wrow_down) * 1e9
echo "tim_down_ns = $&tim_down_t"
.endc
.end
