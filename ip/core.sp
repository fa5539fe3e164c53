* godualiffilter analog core: the filter with its bias, VB reference and the two VB buffers.
*
* VB_I and VB_Q are separate buffers of one reference: each path's resistors return about 110 uA peak at
* 100 mV, and one shared VB would put that ripple into both paths alike, which is an image (design review
* finding 1). The reference's noise filter is bypassed while pre, so VB settles within the precharge.
* Decks .include ip/cint.sp, ip/filter.sp and this file; the leaf cells come from the library.
*
* Ports: inI inQ outI outQ signal; vbi vbq the path VBs (pins, for the bench's sources and the next stage);
*        ibias 10 uA reference from vdd; en enb power-down (from kit cells, no clock); pre preb precharge

.subckt gdcore vdd vss inI inQ outI outQ vbi vbq ibias en enb pre preb
XBIAS ibias en enb vbn vbp vcn vcp vdd vss bias                       ; 10 uA -> vbn vbp vcn vcp
XREF  ref pre en vdd vss vbref                                        ; VDD/2, filtered, bypassed while pre
XVBI  ref vbi en enb vbn vbp vdd vss vbbuf                            ; VB_I: returns the I path's resistors
XVBQ  ref vbq en enb vbn vbp vdd vss vbbuf                            ; VB_Q: returns the Q path's resistors
XFLT  inI inQ outI outQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss filter
Cw_ref ref vss 20f                                                    ; est. wire: reference to both buffers
Cw_vbi vbi vss 200f                                                   ; est. wire: VB_I rail across the filter
Cw_vbq vbq vss 200f                                                   ; est. wire: VB_Q rail across the filter
Cw_vbn vbn vss 100f                                                   ; est. wire: bias lines to 16 CFOAs
Cw_vbp vbp vss 100f                                                   ; est. wire
Cw_vcn vcn vss 100f                                                   ; est. wire
Cw_vcp vcp vss 100f                                                   ; est. wire
.ends gdcore
