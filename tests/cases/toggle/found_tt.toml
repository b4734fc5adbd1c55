# Rates found at tt on the schematic cells (cells/CML_BUF_1.spice and
# cells/CML_BIAS.spice in one file) at the sizing table's J and dV, written by
# python -m swingport.toggle --corner tt --netlist <that file>
chain_toggle_ghz = 2.64751
kit_toggle_ghz = 6.79281
