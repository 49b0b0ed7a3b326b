settle: sampled current settling after 20 uA light steps in both directions, at the window's start and inside the hold
* the deck itself is in benches/lib/settle_body.spice, shared with the drawn core's configuration
.include benches/lib/settle_body.spice
.end
