# nfet_01v8 w=0.42 l=20 fails at ss

An nfet_01v8 with w=0.42 and l=20 stops ngspice at both ss corners with "Fatal: Pclm = -0.0043 is not positive", while tt and ff run. That size is not used. Long devices in the bias and LDO cells are w=1 l=4 or wider.
