.. Typed out by tools/datasheet.py from the run named below. Rerun it rather than edit.

From run [D], 150 pF, RANGE low, 0.25 V.

=============================  =============  ====================  =================  ========================
Edge                           move (mV), tt  within 1 mV (us), tt  move (mV), ss_hot  within 1 mV (us), ss_hot
=============================  =============  ====================  =================  ========================
100 uA sourced                 12.64          0.101                 19.57              0.156                   
Sourced load released          13.91          0.213                 22.47              0.350                   
100 uA sunk                    9.69           0.095                 14.14              0.142                   
Sunk load released             7.79           0.072                 11.25              0.128                   
Shift of VOUT, 100 uA sourced  0.023                                0.049                                      
Shift of VOUT, 100 uA sunk     0.002                                0.004                                      
=============================  =============  ====================  =================  ========================
