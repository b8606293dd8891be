* ============================================================================
* lines.inc   thermometer lines stepped once through kit buffers
* ============================================================================
* Needs .param vddd, code_from, code_to and t_lines. Line k is high while k is
* below the code, so code_from holds until t_lines and code_to after it. Each
* line carries the macro's estimated wire load along the row.

vt0    t0_src   0        pwl(0 {0 < code_from ? vddd : 0} {t_lines} {0 < code_from ? vddd : 0} {t_lines+100p} {0 < code_to ? vddd : 0})
rt0    t0_src   t0_in    50
xtb0   therm0   t0_in    vddd 0 sg13g2_buf_2
xwt0   therm0   0        cparasitic c=25f
vt1    t1_src   0        pwl(0 {1 < code_from ? vddd : 0} {t_lines} {1 < code_from ? vddd : 0} {t_lines+100p} {1 < code_to ? vddd : 0})
rt1    t1_src   t1_in    50
xtb1   therm1   t1_in    vddd 0 sg13g2_buf_2
xwt1   therm1   0        cparasitic c=25f
vt2    t2_src   0        pwl(0 {2 < code_from ? vddd : 0} {t_lines} {2 < code_from ? vddd : 0} {t_lines+100p} {2 < code_to ? vddd : 0})
rt2    t2_src   t2_in    50
xtb2   therm2   t2_in    vddd 0 sg13g2_buf_2
xwt2   therm2   0        cparasitic c=25f
vt3    t3_src   0        pwl(0 {3 < code_from ? vddd : 0} {t_lines} {3 < code_from ? vddd : 0} {t_lines+100p} {3 < code_to ? vddd : 0})
rt3    t3_src   t3_in    50
xtb3   therm3   t3_in    vddd 0 sg13g2_buf_2
xwt3   therm3   0        cparasitic c=25f
vt4    t4_src   0        pwl(0 {4 < code_from ? vddd : 0} {t_lines} {4 < code_from ? vddd : 0} {t_lines+100p} {4 < code_to ? vddd : 0})
rt4    t4_src   t4_in    50
xtb4   therm4   t4_in    vddd 0 sg13g2_buf_2
xwt4   therm4   0        cparasitic c=25f
vt5    t5_src   0        pwl(0 {5 < code_from ? vddd : 0} {t_lines} {5 < code_from ? vddd : 0} {t_lines+100p} {5 < code_to ? vddd : 0})
rt5    t5_src   t5_in    50
xtb5   therm5   t5_in    vddd 0 sg13g2_buf_2
xwt5   therm5   0        cparasitic c=25f
vt6    t6_src   0        pwl(0 {6 < code_from ? vddd : 0} {t_lines} {6 < code_from ? vddd : 0} {t_lines+100p} {6 < code_to ? vddd : 0})
rt6    t6_src   t6_in    50
xtb6   therm6   t6_in    vddd 0 sg13g2_buf_2
xwt6   therm6   0        cparasitic c=25f
vt7    t7_src   0        pwl(0 {7 < code_from ? vddd : 0} {t_lines} {7 < code_from ? vddd : 0} {t_lines+100p} {7 < code_to ? vddd : 0})
rt7    t7_src   t7_in    50
xtb7   therm7   t7_in    vddd 0 sg13g2_buf_2
xwt7   therm7   0        cparasitic c=25f
vt8    t8_src   0        pwl(0 {8 < code_from ? vddd : 0} {t_lines} {8 < code_from ? vddd : 0} {t_lines+100p} {8 < code_to ? vddd : 0})
rt8    t8_src   t8_in    50
xtb8   therm8   t8_in    vddd 0 sg13g2_buf_2
xwt8   therm8   0        cparasitic c=25f
vt9    t9_src   0        pwl(0 {9 < code_from ? vddd : 0} {t_lines} {9 < code_from ? vddd : 0} {t_lines+100p} {9 < code_to ? vddd : 0})
rt9    t9_src   t9_in    50
xtb9   therm9   t9_in    vddd 0 sg13g2_buf_2
xwt9   therm9   0        cparasitic c=25f
vt10   t10_src  0        pwl(0 {10 < code_from ? vddd : 0} {t_lines} {10 < code_from ? vddd : 0} {t_lines+100p} {10 < code_to ? vddd : 0})
rt10   t10_src  t10_in   50
xtb10  therm10  t10_in   vddd 0 sg13g2_buf_2
xwt10  therm10  0        cparasitic c=25f
vt11   t11_src  0        pwl(0 {11 < code_from ? vddd : 0} {t_lines} {11 < code_from ? vddd : 0} {t_lines+100p} {11 < code_to ? vddd : 0})
rt11   t11_src  t11_in   50
xtb11  therm11  t11_in   vddd 0 sg13g2_buf_2
xwt11  therm11  0        cparasitic c=25f
vt12   t12_src  0        pwl(0 {12 < code_from ? vddd : 0} {t_lines} {12 < code_from ? vddd : 0} {t_lines+100p} {12 < code_to ? vddd : 0})
rt12   t12_src  t12_in   50
xtb12  therm12  t12_in   vddd 0 sg13g2_buf_2
xwt12  therm12  0        cparasitic c=25f
vt13   t13_src  0        pwl(0 {13 < code_from ? vddd : 0} {t_lines} {13 < code_from ? vddd : 0} {t_lines+100p} {13 < code_to ? vddd : 0})
rt13   t13_src  t13_in   50
xtb13  therm13  t13_in   vddd 0 sg13g2_buf_2
xwt13  therm13  0        cparasitic c=25f
vt14   t14_src  0        pwl(0 {14 < code_from ? vddd : 0} {t_lines} {14 < code_from ? vddd : 0} {t_lines+100p} {14 < code_to ? vddd : 0})
rt14   t14_src  t14_in   50
xtb14  therm14  t14_in   vddd 0 sg13g2_buf_2
xwt14  therm14  0        cparasitic c=25f
vt15   t15_src  0        pwl(0 {15 < code_from ? vddd : 0} {t_lines} {15 < code_from ? vddd : 0} {t_lines+100p} {15 < code_to ? vddd : 0})
rt15   t15_src  t15_in   50
xtb15  therm15  t15_in   vddd 0 sg13g2_buf_2
xwt15  therm15  0        cparasitic c=25f
vt16   t16_src  0        pwl(0 {16 < code_from ? vddd : 0} {t_lines} {16 < code_from ? vddd : 0} {t_lines+100p} {16 < code_to ? vddd : 0})
rt16   t16_src  t16_in   50
xtb16  therm16  t16_in   vddd 0 sg13g2_buf_2
xwt16  therm16  0        cparasitic c=25f
vt17   t17_src  0        pwl(0 {17 < code_from ? vddd : 0} {t_lines} {17 < code_from ? vddd : 0} {t_lines+100p} {17 < code_to ? vddd : 0})
rt17   t17_src  t17_in   50
xtb17  therm17  t17_in   vddd 0 sg13g2_buf_2
xwt17  therm17  0        cparasitic c=25f
vt18   t18_src  0        pwl(0 {18 < code_from ? vddd : 0} {t_lines} {18 < code_from ? vddd : 0} {t_lines+100p} {18 < code_to ? vddd : 0})
rt18   t18_src  t18_in   50
xtb18  therm18  t18_in   vddd 0 sg13g2_buf_2
xwt18  therm18  0        cparasitic c=25f
vt19   t19_src  0        pwl(0 {19 < code_from ? vddd : 0} {t_lines} {19 < code_from ? vddd : 0} {t_lines+100p} {19 < code_to ? vddd : 0})
rt19   t19_src  t19_in   50
xtb19  therm19  t19_in   vddd 0 sg13g2_buf_2
xwt19  therm19  0        cparasitic c=25f
vt20   t20_src  0        pwl(0 {20 < code_from ? vddd : 0} {t_lines} {20 < code_from ? vddd : 0} {t_lines+100p} {20 < code_to ? vddd : 0})
rt20   t20_src  t20_in   50
xtb20  therm20  t20_in   vddd 0 sg13g2_buf_2
xwt20  therm20  0        cparasitic c=25f
vt21   t21_src  0        pwl(0 {21 < code_from ? vddd : 0} {t_lines} {21 < code_from ? vddd : 0} {t_lines+100p} {21 < code_to ? vddd : 0})
rt21   t21_src  t21_in   50
xtb21  therm21  t21_in   vddd 0 sg13g2_buf_2
xwt21  therm21  0        cparasitic c=25f
vt22   t22_src  0        pwl(0 {22 < code_from ? vddd : 0} {t_lines} {22 < code_from ? vddd : 0} {t_lines+100p} {22 < code_to ? vddd : 0})
rt22   t22_src  t22_in   50
xtb22  therm22  t22_in   vddd 0 sg13g2_buf_2
xwt22  therm22  0        cparasitic c=25f
vt23   t23_src  0        pwl(0 {23 < code_from ? vddd : 0} {t_lines} {23 < code_from ? vddd : 0} {t_lines+100p} {23 < code_to ? vddd : 0})
rt23   t23_src  t23_in   50
xtb23  therm23  t23_in   vddd 0 sg13g2_buf_2
xwt23  therm23  0        cparasitic c=25f
vt24   t24_src  0        pwl(0 {24 < code_from ? vddd : 0} {t_lines} {24 < code_from ? vddd : 0} {t_lines+100p} {24 < code_to ? vddd : 0})
rt24   t24_src  t24_in   50
xtb24  therm24  t24_in   vddd 0 sg13g2_buf_2
xwt24  therm24  0        cparasitic c=25f
vt25   t25_src  0        pwl(0 {25 < code_from ? vddd : 0} {t_lines} {25 < code_from ? vddd : 0} {t_lines+100p} {25 < code_to ? vddd : 0})
rt25   t25_src  t25_in   50
xtb25  therm25  t25_in   vddd 0 sg13g2_buf_2
xwt25  therm25  0        cparasitic c=25f
vt26   t26_src  0        pwl(0 {26 < code_from ? vddd : 0} {t_lines} {26 < code_from ? vddd : 0} {t_lines+100p} {26 < code_to ? vddd : 0})
rt26   t26_src  t26_in   50
xtb26  therm26  t26_in   vddd 0 sg13g2_buf_2
xwt26  therm26  0        cparasitic c=25f
vt27   t27_src  0        pwl(0 {27 < code_from ? vddd : 0} {t_lines} {27 < code_from ? vddd : 0} {t_lines+100p} {27 < code_to ? vddd : 0})
rt27   t27_src  t27_in   50
xtb27  therm27  t27_in   vddd 0 sg13g2_buf_2
xwt27  therm27  0        cparasitic c=25f
vt28   t28_src  0        pwl(0 {28 < code_from ? vddd : 0} {t_lines} {28 < code_from ? vddd : 0} {t_lines+100p} {28 < code_to ? vddd : 0})
rt28   t28_src  t28_in   50
xtb28  therm28  t28_in   vddd 0 sg13g2_buf_2
xwt28  therm28  0        cparasitic c=25f
vt29   t29_src  0        pwl(0 {29 < code_from ? vddd : 0} {t_lines} {29 < code_from ? vddd : 0} {t_lines+100p} {29 < code_to ? vddd : 0})
rt29   t29_src  t29_in   50
xtb29  therm29  t29_in   vddd 0 sg13g2_buf_2
xwt29  therm29  0        cparasitic c=25f
vt30   t30_src  0        pwl(0 {30 < code_from ? vddd : 0} {t_lines} {30 < code_from ? vddd : 0} {t_lines+100p} {30 < code_to ? vddd : 0})
rt30   t30_src  t30_in   50
xtb30  therm30  t30_in   vddd 0 sg13g2_buf_2
xwt30  therm30  0        cparasitic c=25f
