* bqm_gate_res drawn gate resistance of the core
.subckt bqm_gate_res g_p g_n loi_p loi_n loq_p loq_n core_g_p core_g_n core_loi_p core_loi_n core_loq_p core_loq_n

* The kit's fet models carry no gate resistance and the core's extraction is C-only, so the poly of the
* drawn transconductor and switch fingers, their contacts, gate buses and trunks stand here, outside the drawn
* cell, with the figures that layout/bqm_core.py prints.
* The followers, sinks and bleeds are left out. The followers' 59 ohm against their gate
* capacitance is a pole above 2 GHz, far from the 20 MHz IF, and the sinks' and bleeds' gates carry no
* signal and no DC current.

* transconductor gates, I and Q in parallel
rg_p g_p core_g_p 2.22
rg_n g_n core_g_n 2.20

* switch gates, one quad each
rg_loi_p loi_p core_loi_p 43.58
rg_loi_n loi_n core_loi_n 43.58
rg_loq_p loq_p core_loq_p 43.58
rg_loq_n loq_n core_loq_n 43.58
.ends bqm_gate_res
