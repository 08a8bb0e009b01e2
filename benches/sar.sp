* CLOCK
Vclk clk_src 0 pulse(0 {vddd} 0 200p 200p 15.425n 31.25n)
Rclk clk_src clk_in 50
Xclkbuf clk_in vssd vssd vddd vddd clk sky130_fd_sc_hd__clkbuf_2

* LOGIC
* crucal_sar runs in Verilator through d_cosim. Its outputs reach the core's own
* input gates through bridges with 100 ps edges; the observation bits come out as
* 0/1 V nodes for the measures.
.model crucal_logic d_cosim simulation="$ROOT/build/crucal_cosim.so"
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p)
.model to_core dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model to_probe dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

Alogic_in [nmc_in7 nmc_in6 nmc_in5 nmc_in4 nmc_in3 nmc_in2 nmc_in1 nmc_in0 nmc_load cal_req cmp_n cmp_p rst_n clk]
+ [d_in13 d_in12 d_in11 d_in10 d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] to_logic
Alogic [d_in13 d_in12 d_in11 d_in10 d_in9 d_in8 d_in7 d_in6 d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_out73 d_out72 d_out71 d_out70 d_out69 d_out68 d_out67 d_out66 d_out65 d_out64 d_out63 d_out62 d_out61 d_out60 d_out59
+ d_out58 d_out57 d_out56 d_out55 d_out54 d_out53 d_out52 d_out51 d_out50 d_out49 d_out48 d_out47 d_out46 d_out45 d_out44 d_out43
+ d_out42 d_out41 d_out40 d_out39 d_out38 d_out37 d_out36 d_out35 d_out34 d_out33 d_out32 d_out31 d_out30 d_out29 d_out28 d_out27
+ d_out26 d_out25 d_out24 d_out23 d_out22 d_out21 d_out20 d_out19 d_out18 d_out17 d_out16 d_out15 d_out14 d_out13 d_out12 d_out11
+ d_out10 d_out9 d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0] crucal_logic
Alogic_out [d_out24 d_out23 d_out22 d_out21 d_out20 d_out19 d_out18 d_out17 d_out16 d_out15 d_out14 d_out13 d_out12 d_out11 d_out10 d_out9 d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0]
+ [dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up9 up8 up7 up6 up5 up4 up3 up2 up1 up0 cmp_clk pump cal_en rst_top smp] to_core
Alogic_probe [d_out73 d_out72 d_out71 d_out70 d_out69 d_out68 d_out67 d_out66 d_out65 d_out64 d_out63 d_out62 d_out61 d_out60 d_out59 d_out58 d_out57 d_out56 d_out55 d_out54 d_out53 d_out52 d_out51 d_out50 d_out49 d_out48 d_out47 d_out46 d_out45 d_out44 d_out43 d_out42 d_out41 d_out40 d_out39 d_out38 d_out37 d_out36 d_out35 d_out34 d_out33 d_out32 d_out31 d_out30 d_out29 d_out28 d_out27 d_out26 d_out25]
+ [span7 span6 span5 span4 span3 span2 span1 span0 total3 total2 total1 total0 count3 count2 count1 count0 sum7 sum6 sum5 sum4 sum3 sum2 sum1 sum0 cal_fail cal_done cal_busy valid draw10 draw9 draw8 draw7 draw6 draw5 draw4 draw3 draw2 draw1 draw0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] to_probe
