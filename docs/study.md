# The study: rules it must keep

The study (Architecture, section 5.5) is not built yet. This rule binds it when it is, besides the
plan's own.

1. The ratio R is chosen at slow NMOS with fast PMOS (the kit's mos_sf for sg13_hv devices), VDDH
   3.6 V and -40 C, the hardest case for a ratioed shifter, and a VDDL_min bench row at that point,
   with VDDL_min <= 1.08 V, joins the sign-off configuration (Design review: cases of the second
   review, case 1).
