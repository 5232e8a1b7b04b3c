* ==============================================================================
* test_buffer.sp    HV PMOS pad followers with switched bias
* ==============================================================================

.subckt test_buffer inp inn padp padn ten tenb ibuf vddio vdd vss

* ------------------------------------------------------------------------------
* Enable level shifter
* ------------------------------------------------------------------------------
* enhv is vddio and enhvb is 0 V while ten is high.

XMLS1  enhvb ten   vss   vss   sg13_hv_nmos w=4u    l=0.45u ng=1   $ pulls down from 1.08 V gate drive
XMLS2  enhv  tenb  vss   vss   sg13_hv_nmos w=4u    l=0.45u ng=1
XMLS3  enhvb enhv  vddio vddio sg13_hv_pmos w=0.3u  l=2u    ng=1   $ weak, loses to the pull-down
XMLS4  enhv  enhvb vddio vddio sg13_hv_pmos w=0.3u  l=2u    ng=1

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
* The cascode gate sits at vdd, so ibuf stays below vdd in either mode. With
* ten low the clamp turns the mirror off, and the series switch keeps the sink
* from drawing vddio current through the clamp.

XMREF  pbias pbias vddio vddio sg13_hv_pmos w=4u    l=1u    ng=1   $ one finger of the mirror
XMCLP  pbias enhv  vddio vddio sg13_hv_pmos w=1u    l=0.4u  ng=1   $ holds the mirror off
XMSER  pcas  enhvb pbias vddio sg13_hv_pmos w=4u    l=0.4u  ng=1   $ opens the diode path
XMCAS  pcas  vdd   ibuf  vss   sg13_hv_nmos w=20u   l=0.45u ng=2   $ wide, ibuf near 0.27 V at ss_cold

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------
* Each body is tied to its pad to remove body effect. The n-well then rides on
* the pad, so its capacitance to substrate is part of the pad load.

XMSRP  padp  pbias vddio vddio sg13_hv_pmos w=80u   l=1u    ng=20  $ 20 x ibuf
XMSRN  padn  pbias vddio vddio sg13_hv_pmos w=80u   l=1u    ng=20
XMFP   vss   inp   padp  padp  sg13_hv_pmos w=60u   l=0.4u  ng=6   $ 1.9 mS at ss_cold, gm/ID near 5
XMFN   vss   inn   padn  padn  sg13_hv_pmos w=60u   l=0.4u  ng=6

* well and route
XCWP   padp  vss   cparasitic c=60f                                $ follower n-well
XCWN   padn  vss   cparasitic c=60f

.ends test_buffer
