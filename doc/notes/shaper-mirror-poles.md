# Shaper: slow mirror poles from long devices

Lengthening the output mirror to L 8 um (to lower its gm) put some 0.6 pF of gate on FDRN, and the diode's pole moved close to the shaping time constant. The peaking time went from 250 ns to 297 ns. Lengthening the follower's NMOS load mirror to 24 um did the same on FDV, and the small-signal gain fell by 5% while large events kept theirs. Both were put back (output mirror L 2 um, follower loads L 12 um). Note that the output mirror's pole still sets part of the gain's spread over the range, because the diode idles in weak inversion and speeds up on large events.
