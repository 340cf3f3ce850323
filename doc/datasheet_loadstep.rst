.. Typed out by tools/datasheet.py from the run named below. Rerun it rather than edit.

From run [D], 150 pF, RANGE low, 0.25 V.

=============================  =============  ====================  =================  ========================
Edge                           move (mV), tt  within 1 mV (us), tt  move (mV), ss_hot  within 1 mV (us), ss_hot
=============================  =============  ====================  =================  ========================
100 uA sourced                 9.16           0.232                 14.51              0.384                   
Sourced load released          11.66          0.088                 20.04              0.321                   
100 uA sunk                    7.36           0.072                 11.31              0.225                   
Sunk load released             6.86           0.063                 10.44              0.251                   
Shift of VOUT, 100 uA sourced  0.009                                0.017                                      
Shift of VOUT, 100 uA sunk     0.002                                0.003                                      
=============================  =============  ====================  =================  ========================
