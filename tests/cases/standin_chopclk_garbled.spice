* ----------------------------------------------------------------------------
* standin_chopclk_garbled.spice    stand-in clock logic with phb lost
* ----------------------------------------------------------------------------

.subckt sabinamp_chopcore clk resetn phase strobe vddl vss
rphase  phase  vss 1meg
rstrobe strobe vss 1meg
.ends sabinamp_chopcore

.subckt sabinamp_chopdrive pd chop phase strobe resetn ph sample vddl vdd vss
rph ph vss 1meg
.ends sabinamp_chopdrive

.subckt sabinamp_chopper a b ya yb ph phb vdd vss w=0.15u l=0.13u
.ends sabinamp_chopper

.subckt sabinamp_chopper_p a b ya yb ph phb vdd vss w=1u l=0.13u
.ends sabinamp_chopper_p
