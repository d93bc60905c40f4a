* bqm_lo_gate_res drawn gate resistance of the LO buffer pair
.subckt bqm_lo_gate_res in_p in_n gate_p gate_n

* The kit's fet models carry no gate resistance and the extraction is C-only, so the poly of the drawn pair
* fingers, their contacts, straps and gate buses stand here, outside the drawn cell. The values are computed
* by layout/bqm_lo_buffer.py from the drawn poly, contacts and straps, and are the figures it prints.
rg_p in_p gate_p 45.25
rg_n in_n gate_n 45.25
.ends bqm_lo_gate_res
