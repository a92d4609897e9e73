* badmodel: an instance of a model that the kit does not have
.subckt badmodel A Y VDD VSS
xn Y A VSS VSS nokit_nmos w=1u l=0.13u
rseries A Y 10k
.ends
