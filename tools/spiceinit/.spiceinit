* ngspice start-up for runs outside signoff, as the kit's own spinit asks (nf against w, no model check)
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
