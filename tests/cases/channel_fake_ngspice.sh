#!/bin/sh
# Stands in for ngspice: exits 0 and leaves truncated output behind.
printf ' frequency       hre             him            \n 1.00000000e+07  4.8e-01\n' > ac.txt
printf ' time            vd             \n' > tran.txt
