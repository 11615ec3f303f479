.. Written by python -m laneslice.activity_study build/activity doc/activity_figures.rst on 2026-12-20. Regenerate it, never edit it.

.. rubric:: NAND2, model against ngspice

===============  =====  =====  ======  ==============  ====  =========  ======  ===================
input at 0.5     r      c      alpha   alpha x cycles  3 sd  crossings  replay  supplies (fC/cycle)
===============  =====  =====  ======  ==============  ====  =========  ======  ===================
A (nearest Y)    0.200  0.400  0.1333  80.0            17.4  75         75      2.396
B (nearest VSS)  0.500  0.100  0.0833  50.0            17.0  50         50      2.357
===============  =====  =====  ======  ==============  ====  =========  ======  ===================

.. the NAND4 study

.. rubric:: NAND4, calculated inner-node activity

==============  =============================  ========  ========  ========  =====
cell            stack                          alpha n1  alpha n2  alpha n3  sum
==============  =============================  ========  ========  ========  =====
ACT_NAND4_OUT   A nearest Y (active = "A")     0.114     0.077     0.039     0.230
ACT_NAND4_RAIL  A nearest VSS (order D C B A)  0.231     0.224     0.211     0.665
==============  =============================  ========  ========  ========  =====

.. rubric:: NAND4, summed activity against the probability of the other inputs

=======  =================  ==================
B, C, D  sum ACT_NAND4_OUT  sum ACT_NAND4_RAIL
=======  =================  ==================
0.1      0.014              0.013
0.3      0.108              0.103
0.5      0.260              0.260
0.7      0.365              0.462
0.9      0.230              0.665
=======  =================  ==================

.. rubric:: NAND4, rises of the inner nodes

==============  =========  ====  =========  ==========  ======  ==============
cell            load (fF)  node  crossings  cycle ends  replay  alpha x cycles
==============  =========  ====  =========  ==========  ======  ==============
ACT_NAND4_OUT   23.4       n1    290        111         110     114.3
ACT_NAND4_OUT   23.4       n2    82         80          77      77.3
ACT_NAND4_OUT   23.4       n3    44         43          37      38.8
ACT_NAND4_OUT   2          n1    132        111         110     114.3
ACT_NAND4_OUT   2          n2    82         80          77      77.3
ACT_NAND4_OUT   2          n3    44         43          37      38.8
ACT_NAND4_RAIL  23.4       n1    255        230         228     230.6
ACT_NAND4_RAIL  23.4       n2    228        224         220     223.9
ACT_NAND4_RAIL  23.4       n3    220        217         210     210.8
ACT_NAND4_RAIL  2          n1    232        230         228     230.6
ACT_NAND4_RAIL  2          n2    228        224         220     223.9
ACT_NAND4_RAIL  2          n3    220        217         210     210.8
==============  =========  ====  =========  ==========  ======  ==============

.. rubric:: NAND4, charge drawn from the supplies

==============  =========  ==============  ==============  ===================  =================
cell            load (fF)  VDD (fC/cycle)  VNW (fC/cycle)  supplies (fC/cycle)  energy (fJ/cycle)
==============  =========  ==============  ==============  ===================  =================
ACT_NAND4_OUT   23.4       7.6891          0.0002          7.689                9.227
ACT_NAND4_OUT   2          1.7559          0.0003          1.756                2.107
ACT_NAND4_RAIL  23.4       8.2015          0.0003          8.202                9.842
ACT_NAND4_RAIL  2          2.3220          0.0005          2.322                2.787
==============  =========  ==============  ==============  ===================  =================
