* five-transistor amplifier with a diode-connected reference
.subckt AMP INP INN OUT BIAS VDD VSS
*.PININFO INP:I INN:I OUT:O BIAS:I VDD:B VSS:B
XM1 NA INP NS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM2 OUT INN NS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM3 NA NA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM4 OUT NA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM5 NS BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
.ends AMP
