Starve devices out of saturation
================================

Seen
  At ss, 125 °C and 1.71 V, band 0, code 1023, ``vbp`` was 0.41 V and the PMOS
  starve device conducted in triode. Its peak current was 262 uA against the
  479 uA that its mirror asked, and the DAC gain halved across a band (0.54 to
  0.28 MHz a code at tt).

Cause
  The diode on ``vbp`` ran at a large overdrive to reach the top band, and the
  starve devices, five fingers at 0.3 um, had little width for their current.

Fix
  The ring's starve devices are 18 fingers of 4 um (PMOS) and 9 fingers of
  2 um (NMOS) at 0.3 um, against a 16 um PMOS diode and a 4 um NMOS diode in
  ``dco_dac``, so they run at a lower overdrive for the same current. The
  diodes' current no longer reaches ``vbp`` from the steering switches
  directly but through the common-gate device MCO.

Attempts
  Cascodes between the starve devices and the inverters (design deck, ideal
  control current of 75 uA into the diodes, 2.5:1 mirrors, tt, band 0) ran
  the band at 855 MHz against 831 MHz without them at 1.71 V and -40 °C, but
  the frequency rose 36% from -40 to 125 °C against 11% without them, because the
  cascode gate bias of the trial tracked temperature differently from the
  starve devices. Low-threshold PMOS starve devices and diode (4:1 mirrors)
  raised ``vbp`` by 0.3 to 0.5 V but cut the dependence of frequency on current to
  the 0.2 to 0.3rd power. Neither was kept, so the ring is not cascoded. The
  DAC gain over a band is not yet checked at ss and 1.71 V.
