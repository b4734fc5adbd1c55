# finger counts for the slice netlist tests
[cell.CML_BUF_1]
nf = 2

[cell.CML_ODD]
nf = 2

[cell.CML_GARBLED]
nf = 2

[cell.CML_LOAD]
nf = 2

[cell.CML_LOAD_M2]
nf = 2

[cell.CML_LOAD_RSIL]
nf = 2

[cell.CML_LOAD_SHORT]
nf = 2
