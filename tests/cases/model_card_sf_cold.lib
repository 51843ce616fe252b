* model card of shim_bias at sf_cold, a test input
.model shim_bias_sf_cold shim_bias
+ gain1              = 0.99993894
+ gain2              = 0.99993894
+ gain3              = 1.0000207
+ gain4              = 1.0000207
+ gain_rc1           = 1.0000403
+ gain_rc2           = 1.0000403
+ gain_snk1          = 1.0029414
+ gain_snk2          = 1.0027168
+ gain_snk3          = 1.0027168
+ gain_snk4          = 1.0027168
+ i_spec             = 8.6728876e-06
+ knee_exp           = 0.21991173
+ knee_exp_rc1       = 0.25529267
+ knee_exp_rc2       = 0.27107339
+ knee_exp_snk       = 0.26601277
+ knee_sharp         = 3.0776542
+ knee_sharp_rc1     = 3.0776542
+ knee_sharp_rc2     = 3.0776542
+ knee_sharp_snk     = 3.0776542
+ lambda             = 0.00027307931
+ lambda_snk         = 0.00020663879
+ line               = 0.0024228112
+ r_floor            = 5948.7694
+ r_ramp             = 15441.576
+ r_unit             = 208.51829
+ supply_ratio       = 2.4740634
+ tc1_knee_exp       = -0.00049816658
+ tc1_knee_exp_rc1   = 0.00043529242
+ tc1_knee_exp_rc2   = -0.0058912054
+ tc1_knee_exp_snk   = -0.0012366338
+ tc1_knee_sharp     = 0.00043664485
+ tc1_knee_sharp_rc1 = 0.00043664485
+ tc1_knee_sharp_rc2 = 0.00043664485
+ tc1_knee_sharp_snk = 0.00043664485
+ tc1_r_floor        = 0.00035742933
+ tc1_r_ramp         = 0.00048438984
+ tc1_spec           = 0.003748598
+ tc1_unit           = 0.00048172927
+ tc1_v_floor        = -0.0020416666
+ tc1_v_knee         = 0.0018151999
+ tc1_v_knee_rc1     = 0.0017987407
+ tc1_v_knee_rc2     = 0.0019691843
+ tc1_v_knee_snk     = 0.0025661489
+ tc1_v_ramp         = 0.0029230364
+ tc2_knee_exp       = 9.8693031e-06
+ tc2_knee_exp_rc1   = -3.1732319e-06
+ tc2_knee_exp_rc2   = 5.9665453e-05
+ tc2_knee_exp_snk   = 1.8752221e-05
+ tc2_knee_sharp     = 1.0588241e-06
+ tc2_knee_sharp_rc1 = 1.0588241e-06
+ tc2_knee_sharp_rc2 = 1.0588241e-06
+ tc2_knee_sharp_snk = 1.0588241e-06
+ tc2_r_floor        = -5.5480996e-06
+ tc2_r_ramp         = 1.7566007e-06
+ tc2_spec           = -2.1965115e-07
+ tc2_unit           = -1.0401693e-06
+ tc2_v_floor        = 5.2992846e-07
+ tc2_v_knee         = -4.4765326e-07
+ tc2_v_knee_rc1     = -9.2991123e-07
+ tc2_v_knee_rc2     = -1.0634084e-06
+ tc2_v_knee_snk     = 4.0877778e-06
+ tc2_v_ramp         = -1.3693293e-07
+ v_floor            = 0.95462341
+ v_knee             = 0.059510171
+ v_knee_rc1         = 0.056826644
+ v_knee_rc2         = 0.056313575
+ v_knee_snk         = 0.059721963
+ v_ramp             = 0.19586463
