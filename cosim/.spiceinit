set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
