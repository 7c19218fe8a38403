# Transfer-curve benches at 3.6 V

Written by `make vtc-3p6V` on commit 30091c4, 2026-12-20 04:13 UTC:
`signoff sim signoff/anvek.toml vtc_CELL --at vdd=3.6` at every locked corner, as printed.

```
vtc_an_inv_x1 typ_3p3V_25C vdd=3.6: nml_v=1.5338, nmh_v=1.525, vp_v=1.8109, nml_of_vdd=0.42606, nmh_of_vdd=0.4236
vtc_an_inv_x1 typ_3p3V_m40C vdd=3.6: nml_v=1.5144, nmh_v=1.5823, vp_v=1.7848, nml_of_vdd=0.42066, nmh_of_vdd=0.43953
vtc_an_inv_x1 typ_3p3V_125C vdd=3.6: nml_v=1.5683, nmh_v=1.4385, vp_v=1.8552, nml_of_vdd=0.43564, nmh_of_vdd=0.39958
vtc_an_inv_x1 slow_3p3V_m40C vdd=3.6: nml_v=1.5216, nmh_v=1.6036, vp_v=1.7819, nml_of_vdd=0.42268, nmh_of_vdd=0.44546
vtc_an_inv_x1 slow_3p3V_125C vdd=3.6: nml_v=1.574, nmh_v=1.4619, vp_v=1.8507, nml_of_vdd=0.43722, nmh_of_vdd=0.40608
row an_inv_x1_nml, met: 0.420657 (at least 0.3) at typ_3p3V_m40C vdd=3.6; 5 values from 0.42066 to 0.43722
row an_inv_x1_nmh, met: 0.399579 (at least 0.3) at typ_3p3V_125C vdd=3.6; 5 values from 0.39958 to 0.44546
vtc_an_nand2_x1 typ_3p3V_25C vdd=3.6: nml_v=1.358..1.4809, nmh_v=1.5775..1.64, vp_v=1.6663..1.7671, nml_of_vdd=0.37722..0.41135, nmh_of_vdd=0.4382..0.45555
vtc_an_nand2_x1 typ_3p3V_m40C vdd=3.6: nml_v=1.3323..1.4445, nmh_v=1.6471..1.71, vp_v=1.6367..1.7293, nml_of_vdd=0.37008..0.40125, nmh_of_vdd=0.45752..0.475
vtc_an_nand2_x1 typ_3p3V_125C vdd=3.6: nml_v=1.3989..1.5373, nmh_v=1.4758..1.537, vp_v=1.7147..1.8269, nml_of_vdd=0.38859..0.42703, nmh_of_vdd=0.40994..0.42695
vtc_an_nand2_x1 slow_3p3V_m40C vdd=3.6: nml_v=1.3423..1.4447, nmh_v=1.6726..1.7327, vp_v=1.6382..1.7223, nml_of_vdd=0.37287..0.4013, nmh_of_vdd=0.46462..0.48131
vtc_an_nand2_x1 slow_3p3V_125C vdd=3.6: nml_v=1.4066..1.5358, nmh_v=1.5045..1.565, vp_v=1.7124..1.8176, nml_of_vdd=0.39073..0.42661, nmh_of_vdd=0.41793..0.43473
row an_nand2_x1_nml, met: 0.370081 (at least 0.3) at typ_3p3V_m40C vdd=3.6; 10 values from 0.37008 to 0.42703
row an_nand2_x1_nmh, met: 0.409937 (at least 0.3) at typ_3p3V_125C vdd=3.6; 10 values from 0.40994 to 0.48131
vtc_an_aoi21_x1 typ_3p3V_25C vdd=3.6: nml_v=1.1642..1.4293, nmh_v=1.6052..1.7139, vp_v=1.6381..1.746, nml_of_vdd=0.32339..0.39703, nmh_of_vdd=0.44589..0.47607
vtc_an_aoi21_x1 typ_3p3V_m40C vdd=3.6: nml_v=1.1239..1.4072, nmh_v=1.6757..1.77, vp_v=1.6084..1.7077, nml_of_vdd=0.31218..0.39089, nmh_of_vdd=0.46548..0.49166
vtc_an_aoi21_x1 typ_3p3V_125C vdd=3.6: nml_v=1.2167..1.4654, nmh_v=1.5028..1.6332, vp_v=1.6853..1.8051, nml_of_vdd=0.33798..0.40706, nmh_of_vdd=0.41743..0.45367
vtc_an_aoi21_x1 slow_3p3V_m40C vdd=3.6: nml_v=1.0994..1.3996, nmh_v=1.6999..1.8096, vp_v=1.6005..1.7022, nml_of_vdd=0.30538..0.38877, nmh_of_vdd=0.4722..0.50266
vtc_an_aoi21_x1 slow_3p3V_125C vdd=3.6: nml_v=1.2014..1.4581, nmh_v=1.5307..1.6757, vp_v=1.6731..1.7971, nml_of_vdd=0.33373..0.40503, nmh_of_vdd=0.42518..0.46547
row an_aoi21_x1_nml, met: 0.305381 (at least 0.3) at slow_3p3V_m40C vdd=3.6; 20 values from 0.30538 to 0.40706
row an_aoi21_x1_nmh, met: 0.417431 (at least 0.3) at typ_3p3V_125C vdd=3.6; 20 values from 0.41743 to 0.50266
vtc_an_buf_x4 typ_3p3V_25C vdd=3.6: nml_v=1.7535, nmh_v=1.7266, vp_v=1.8108, nml_of_vdd=0.48707, nmh_of_vdd=0.4796
vtc_an_buf_x4 typ_3p3V_m40C vdd=3.6: nml_v=1.7347, nmh_v=1.7608, vp_v=1.7848, nml_of_vdd=0.48187, nmh_of_vdd=0.4891
vtc_an_buf_x4 typ_3p3V_125C vdd=3.6: nml_v=1.7842, nmh_v=1.6697, vp_v=1.8551, nml_of_vdd=0.4956, nmh_of_vdd=0.46381
vtc_an_buf_x4 slow_3p3V_m40C vdd=3.6: nml_v=1.7384, nmh_v=1.7728, vp_v=1.7819, nml_of_vdd=0.48289, nmh_of_vdd=0.49244
vtc_an_buf_x4 slow_3p3V_125C vdd=3.6: nml_v=1.7881, nmh_v=1.6817, vp_v=1.8506, nml_of_vdd=0.49669, nmh_of_vdd=0.46714
row an_buf_x4_nml, met: 0.481868 (at least 0.3) at typ_3p3V_m40C vdd=3.6; 5 values from 0.48187 to 0.49669
row an_buf_x4_nmh, met: 0.463809 (at least 0.3) at typ_3p3V_125C vdd=3.6; 5 values from 0.46381 to 0.49244
```
