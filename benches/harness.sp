* SUPPLIES
* Ideal sources on the board, then 0.5 ohm and 1 nH of bond wire to each pin.
Vdda_src vdda_src 0 {vdd}
Rdda vdda_src vdda_bw 0.5
Ldda vdda_bw vdda 1n
Rssa 0 vssa_bw 0.5
Lssa vssa_bw vssa 1n
Vddd_src vddd_src vddd_rip {vddd}
Rddd vddd_src vddd_bw 0.5
Lddd vddd_bw vddd 1n
Rssd 0 vssd_bw 0.5
Lssd vssd_bw vssd 1n

* RIPPLE
* Every bench puts its own source Vripple from vddd_rip to ground, in series with VDDD.

* VCM AND INPUTS
Vcm_src vcm_src 0 {vdd/2}
Rcm vcm_src vcm 500
Rinp vinp_src vinp 500
Rinn vinn_src vinn 500
