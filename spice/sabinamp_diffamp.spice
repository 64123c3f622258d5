* ----------------------------------------------------------------------------
* sabinamp_diffamp.spice    unity-gain difference amplifier A3 with quad
* ----------------------------------------------------------------------------
* out (A3's output) and fb (top of the feedback leg) stay separate pins, so a
* stability probe can sit between them on the drawn cell too. The channel
* joins them.

.subckt sabinamp_diffamp inp inn ref out fb ibias vdd vss

xquad inp pmid ref inn nmid fb vss sabinamp_quad
xa3   pmid nmid out ibias vdd vss sabinamp_opamp

.ends sabinamp_diffamp
