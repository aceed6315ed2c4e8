# TopMetal2 strap of 100 um x 3 um on DP over bare substrate, and a small VSS pad
drc off
cellname rename (UNNAMED) cwire_strap
load cwire_strap
box 0 0 100 3
paint metal7
label DP FreeSans 1 0 0 0 c metal7
port make 1
box 0 10 10 12
paint metal1
label VSS FreeSans 1 0 0 0 c metal1
port make 2
file mkdir build/tests/cwire
save build/tests/cwire/cwire_strap.mag
quit -noprompt
