==========================
Stand-in crossings record
==========================

===========  ========  =====================  ==============
Crossing     Block     Figure                 Bound
===========  ========  =====================  ==============
ff_1v08_70c  detector  det_rest_pct 98.3      min 90, met
ff_1v08_70c  sense     spare_mv 40            min 50, missed
ff_1v08_70c  bias      printed                ib_pa 41.23, fl_pa 249.4
ss_1v32_0c   test      failed to run
===========  ========  =====================  ==============
