* model card of shim_bias at tt with its sinks, a test input
.model shim_bias_tt shim_bias
+ gain1              = 0.99996256
+ gain2              = 1.0000125
+ gain3              = 1.0000125
+ gain4              = 1.0000125
+ gain_snk1          = 1.0027225
+ gain_snk2          = 1.0025328
+ gain_snk3          = 1.0025328
+ gain_snk4          = 1.0025328
+ i_spec             = 8.221571e-06
+ knee_exp           = 0.22667325
+ knee_exp_snk       = 0.26860886
+ knee_sharp         = 3.0923165
+ knee_sharp_snk     = 3.0954226
+ lambda             = 0.00049
+ lambda_snk         = 0.00012310438
+ line               = 0.0025795135
+ r_floor            = 5077.7986
+ r_ramp             = 13860.62
+ r_unit             = 186.01619
+ supply_ratio       = 2.0137441
+ tc1_knee_exp       = -0.00019655496
+ tc1_knee_exp_snk   = -0.00067828958
+ tc1_knee_sharp     = 0.0005136389
+ tc1_knee_sharp_snk = 0.00051434747
+ tc1_r_floor        = 0.0004356498
+ tc1_r_ramp         = 0.00052768846
+ tc1_spec           = 0.003494442
+ tc1_unit           = 0.00051088914
+ tc1_v_floor        = -0.0020819305
+ tc1_v_knee         = 0.001845321
+ tc1_v_knee_snk     = 0.0027477433
+ tc1_v_ramp         = 0.0028428927
+ tc2_knee_exp       = 9.0265356e-06
+ tc2_knee_exp_snk   = 1.4763324e-05
+ tc2_knee_sharp     = 4.0466525e-08
+ tc2_knee_sharp_snk = 5.424161e-08
+ tc2_r_floor        = -3.0150717e-06
+ tc2_r_ramp         = 5.7197863e-07
+ tc2_spec           = 6.5302138e-08
+ tc2_unit           = -1.2013713e-06
+ tc2_v_floor        = 1.2537895e-07
+ tc2_v_knee         = -1.4154574e-06
+ tc2_v_knee_snk     = 2.3044117e-06
+ tc2_v_ramp         = 1.9713642e-06
+ v_floor            = 0.92586764
+ v_knee             = 0.059619676
+ v_knee_snk         = 0.059944793
+ v_ramp             = 0.19677131
