inductor bench whose model library is absent
.include nokit_inductor.lib
Xloop a 0 0 inductor2 w=2u s=2.1u d=17.23u nr_r=1
Ia 0 a dc 0 ac 1
.control
set num_threads=1
ac lin 1 1g 1g
let lo_ph = imag(v(a))
print lo_ph
.endc
.end
