Divider bench measure windows
=============================

At 1.6 GHz the bench voided its own run at tt with ``measure tc found nothing``. A bit of s that settles
just at its sample point crosses VDD/2 between the window's bound and the nearest time point, and a
bounded ``meas ... cross=LAST`` does not see that interval. The bench now looks for the crossing from three
time steps inside the window to two steps past it, and a crossing earlier than that counts as settled
at three steps in. The same runs at tt, ss and ff then completed without a failed measure.
