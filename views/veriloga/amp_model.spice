* amp as its Verilog-A model: load the module compiled from views/veriloga/amp.va first
* (osdi amp.osdi in .spiceinit, or pre_osdi in a control section)
.model protrace_amp_model protrace_amp

.subckt amp VDD VSS INP INN OUT IBIAS vos_mismatch=0
Nmodel VDD VSS INP INN OUT IBIAS protrace_amp_model vos_mismatch={vos_mismatch}
.ends amp
