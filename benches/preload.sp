* PRELOAD
* NMC_SUM takes 54 while NMC_LOAD is high: the logic's reset value, eight times the
* designed count of 6.7. A full calibration reads 48 without noise and up to 52 with the
* comparator's noise (model bench). The decks judge DRAW, or DOUT against a clean code
* of the same run, so the preload moves none of their figures.
Vreq cal_req 0 0
Vload load_src 0 pwl(0 0 150n 0 150.2n {vddd} 250n {vddd} 250.2n 0)
Rload load_src nmc_load 50
Vnmc7 nmc_in7 0 0
Vnmc6 nmc_in6 0 0
Vnmc5 nmc_in5 0 {vddd}
Vnmc4 nmc_in4 0 {vddd}
Vnmc3 nmc_in3 0 0
Vnmc2 nmc_in2 0 {vddd}
Vnmc1 nmc_in1 0 {vddd}
Vnmc0 nmc_in0 0 0
