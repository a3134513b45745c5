* -----------------------------------------------------------------------------
* labsqd.spice
* Top cell of the 61.5 GHz LO power detector
* -----------------------------------------------------------------------------

.subckt labsqd RFIN VREF PD OUT VDD VSS

* blocks
XBIAS  PD PDB IREF NBIAS VDD VSS                bias
XCORE  RFIN IREF COLD COLR VDD VSS              core
XAMP   COLD COLR VREF OUT NBIAS PDB VDD VSS     inamp

* estimated wire loads, removed for each block once it is drawn
CWNB   NBIAS VSS 20f
CWREF  VREF  VSS 10f
CWPD   PD    VSS 5f
CWOUT  OUT   VSS 10f

.ends labsqd
