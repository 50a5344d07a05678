* Gisamp channel
.subckt gisamp VDD VSS VIN VCAL VREFL VREFH IBIAS CLKS CLKC ARM CALS SRST XFER DBIT DEN DRST LATCH COMP

* bias
xbias IBIAS NB VDD VSS bias

* sampling head
xstrobe CLKS ARM CALS VIN VCAL X GS GC GD GH WS WC WX VDD VSS strobe_driver
xsampler VIN VCAL X GS GC GD GH T TB R CM CS WS WC WX VDD VSS sampler

* serial DAC and its phases
xdriver CLKC SRST XFER DBIT DEN DRST LATCH R T TB CH CL SH SHB RS LT VDD VSS dac_driver
xdac VREFH VREFL CH CL SH SHB RS C1 C2 VDD VSS serial_dac

* followers
* The dummy sits on C1 so that C1 and C2 carry equal gate loads, and CM
* floats with no follower source settling behind it after the strobe.
xsignal CS INP IBIAS VDD VSS follower
xdummy C1 DUMMY IBIAS VDD VSS follower
xreference C2 INN IBIAS VDD VSS follower

* comparator
xcomparator INP INN LT COMP NB VDD VSS comparator

* top-level wire loads, estimated until the channel is drawn
xwinp INP VSS cparasitic c=5f
xwinn INN VSS cparasitic c=5f
xwdummy DUMMY VSS cparasitic c=5f
xwc1 C1 VSS cparasitic c=5f
xwc2 C2 VSS cparasitic c=5f
.ends gisamp
