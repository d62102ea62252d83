* The extracted VCO names its devices after the layout: no operating-point probe (the Pelgrom hand
* estimate reads the schematic's nominal run, vco_chain_op_sch.ctl).
