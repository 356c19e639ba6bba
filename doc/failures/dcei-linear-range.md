# dcei: linear range without added load on y

Without a capacitor on y, the interpolator at tt with driven inputs reached DNL 0.50 and INL 1.13 at 30 ps spacing (rising edge). The delay from the early input to y was about 9 ps, so the early legs alone pulled y past the threshold before the late input arrived when the weight was low. A 4 fF capacitor on y (scaled by cscale) raised that delay to about 12 ps and brought 30 ps spacing to DNL 0.30 and INL 0.70 (rising) and DNL 0.20 and INL 0.43 (falling). Band 3 at tt spaces the taps about 27 ps apart, so the INL target of 0.25 LSB is not met at the widest band with this load.
