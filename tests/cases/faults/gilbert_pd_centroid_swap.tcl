# Planted layout fault (the centroid rule script, flow/centroid.py, must catch it): the switching
# quad re-drawn stacked instead of cross-coupled. The X1 pair MQ3/MQ4 takes both fingers of row a
# and the X2 pair MQ5/MQ6 both of row b, so each pair's centroid moves half the row pitch (3 um)
# off the quad's centre, 6 um apart. Same devices, nets and sizes, routed by the same code: DRC-
# and LVS-clean, so only the centroid check can see it. Every other group stays common-centroid.
# Sourced by flow/layout.tcl after layout/gilbert_pd.tcl, with gilbert_pd loaded.
gilbert_pd::draw stacked
