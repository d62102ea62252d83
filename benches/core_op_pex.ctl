* The extracted cells name their devices after the layout: no operating-point probe (the Pelgrom
* hand estimate reads the schematic's nominal run, core_op_sch.ctl).
