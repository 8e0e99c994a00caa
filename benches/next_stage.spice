* ------------------------------------------------------------------------------
* next_stage.spice   half-size next stage as the output load
* ------------------------------------------------------------------------------

.include $ROOT/spice/tgate.spice

* The next stage samples while this one amplifies. Its 0.5 pF per side is
* Cs and Cf of a half-size stage, and its bottom plates are reset to vcm
* while it amplifies, so every cycle starts from the same charge. Its top
* plates sit on its own virtual ground, taken here as vcm.
.subckt next_stage vdd vss inp inn vcm ph1 ph1b ph2 ph2b
xsp     vdd vss inp bp ph2 ph2b   tgate wn=4u wp=8u
xsn     vdd vss inn bn ph2 ph2b   tgate wn=4u wp=8u
xcp     vcm bp                    cap_cmim w=18.205u l=18.205u
xcn     vcm bn                    cap_cmim w=18.205u l=18.205u
xbp     vdd vss bp vcm ph1 ph1b   tgate wn=2u wp=4u
xbn     vdd vss bn vcm ph1 ph1b   tgate wn=2u wp=4u
.ends next_stage
