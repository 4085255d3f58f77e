Jerlo MIM area and perimeter law from two test structures
* drive each structure through 1 kOhm
Vlarge large_src 0 dc 0 ac 1
Rlarge large_src large 1k
XClarge large 0 jerlo_mim w=50u l=50u
Vsmall small_src 0 dc 0 ac 1
Rsmall small_src small 1k
XCsmall small 0 jerlo_mim w=10u l=10u

.control
set wr_singlescale
set wr_vecnames
op
ac lin 3 1k 3k
let i_large = -i(Vlarge)
let i_small = -i(Vsmall)
wrdata mim.dat real(v(large)) imag(v(large)) real(i_large) imag(i_large) real(v(small)) imag(v(small)) real(i_small) imag(i_small)
.endc
.end
