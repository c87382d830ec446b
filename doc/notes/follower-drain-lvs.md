# Envelope follower drain left open

The first layout of `env_detector` failed LVS with one NMOS source/drain missing from `vdd` and an unmatched net at the follower (XMF). Its drains are joined by a Metal2 strap and carried to the `vdd` rail on Metal3, but the Via2 between the strap and the Metal3 riser was missing, so the follower's drain floated.

The riser now starts at the strap with its Via2, and LVS matches. Every other riser of the core is drawn by the same helper as its track connection, which places the via at both ends.
