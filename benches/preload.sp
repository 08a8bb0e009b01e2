* PRELOAD
* NMC_SUM takes 54, eight times the designed count of 6.7, while NMC_LOAD is high.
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
