npn13G2 thermal node gave NaN in the operating point
====================================================

With the kit's self-heating network on (``selft=1``, the default), the whole circuit's operating point
failed with "The temperature limiting function received NaN" and every later analysis failed with it.
The thermal node misbehaves at zero collector current, which every NPN passes through during the
operating-point search.

Fix: every npn13G2 instance carries ``selft=0``. No NPN here carries more than a few microamperes
at under 1.3 V, so it dissipates under 10 uW, and with the kit's thermal resistance of about
11 kK/W for an Nx=1 device the self-heating is below 0.1 K.

The extracted core's npn13G2 carry no ``selft``, so every deck of the whole circuit also sets the
kit's default to 0 (the note "No operating point of the whole circuit with the extracted core").
