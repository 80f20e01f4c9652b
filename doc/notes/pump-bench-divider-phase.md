# Pump bench feedback source

The pump bench first made fb with the TSPC divider clocked at 625 MHz, with its phase set by an initial condition on an inner node. At the slow corner the divider came up on the other phase, so fb arrived half a period early and the post script stopped, since it finds no fb edge within a quarter period of a ref edge. The divider cell has since been redrawn, so an initial condition on its inner nodes is not a stable interface either. The bench now feeds fb through its own refbuf instance from a 50 ohm source with 50 ps edges, like ref, and the phase error is measured at the PFD pins.
