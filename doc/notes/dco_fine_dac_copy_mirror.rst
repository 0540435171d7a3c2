Fine DAC copy mirror
====================

The band DAC sinks ``icopy``, a sixteenth of the selected band current, through the fine DAC's PMOS diode.
A PMOS mirror feeds ``nfine``, and every fine cell is mirrored from ``nfine``. The unit's share of the band
current, and with it the LSB in Hz, must not depend on the band.

A DC sweep of both DACs at tt (the output held at 0.9 V, eight band codes from 0 to 127) showed the unit's
share falling from 0.255 % at code 0 to 0.224 % at code 127 with the first mirror, ``pfet_01v8_lvt`` of
W = 1 um and L = 1 um. The band DAC's copy held within 1 % over the codes. The loss was in the PMOS mirror:
``nfine`` climbs with the band current to 1.38 V at code 127, which leaves the mirror's output 0.42 V from VDD
against the diode's 0.82 V, close to saturation and on a short channel.

The mirror devices are now L = 2 um, 16 of W = 5 um in the diode against 5 of W = 5 um at the output. The
lower overdrive and the longer channel hold the share at 0.252 % at code 0, 0.246 % at code 40 and 0.236 %
at code 127 in the same sweep, and within 0.248 % to 0.229 % at ss, -40 C and 1.71 V with the output at
0.6 V. Over codes 0 to 64, which hold the bands that meet 600 to 800 MHz, the share moves by 4 % or less.

The output devices were then widened to 5.2 um, which raises the fine range from 7.8 % to 8.1 % of the band
current. With the ring as it now stands the least band overlap, at ss and 125 C near 800 MHz where the
ring's f goes as I^0.54, would otherwise have been 3.4 % against the 3.6 % we design for.

The same sweep at ss, -40 C and 1.71 V compared the output at 0.6 V with 0.9 V: the band current at code 127
fell by 0.7 % and the unit current by 1.8 %, so both DACs keep their accuracy down to 0.6 V at the top band.
