"""The routed block: synthesis, OpenROAD place and route on our SITE, merged DRC and LVS."""
