* 1 uA bias sink: an hv nMOS mirror from the bias generator's own rail
* An ideal current source would pull IBIAS below ground while VIN ramps and
* bias every block early; this mirror leaves the triode region near 0.2 V.
.subckt bias_sink IBIAS VSS
vrail RAIL VSS 1.8
iref RAIL REF 1u
xmref REF REF VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
xmsink IBIAS REF VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
.ends bias_sink
