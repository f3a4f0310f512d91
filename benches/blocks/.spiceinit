* ======================================================================
* .spiceinit   ngspice start-up for the block testbenches
* ======================================================================
set ngbehavior=hsa
set num_threads=1
