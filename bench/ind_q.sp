docmixfe peaking inductor Q testbench
*==============================================================================
* ind_q.sp    Q of the lumped inductor model over the band
*==============================================================================
.include ../circuit/ind_q10.sp

* ---- inductor driven by 1 A, far end grounded -------------------------------
Iac   0    a    dc 0 ac 1
Xind  a    0    ind_q10 lval=4n
Vdd   vdd  0    {vdd}

.control
set num_threads=1
ac lin 18 2.0e9 3.7e9
let q = imag(v(a))/real(v(a))
let l_nh = 1e9*imag(v(a))/(2*pi*frequency)
let q_low = q[0]
let q_high = q[17]
let q_min = vecmin(q)
let q_max = vecmax(q)
let l_min = vecmin(l_nh)
let l_max = vecmax(l_nh)
echo "q_2g0 = $&q_low"
echo "q_3g7 = $&q_high"
echo "q_min = $&q_min"
echo "q_max = $&q_max"
echo "l_min_nh = $&l_min"
echo "l_max_nh = $&l_max"
.endc
.end
