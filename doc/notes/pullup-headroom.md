# Pull-up headroom with the wider data-line swing

With the series sense inputs the conducting data line sits about 90 mV lower, and with an Nx=1 common-base pair
the pull-up Vbc reached 0.144 V at slow_cold and 0.181 V at slow_hot against 0.15 V.

Fix: the common-base pair is Nx=2, which lowered the pull-up Vbc by 34 to 41 mV for about 0.5 ps and 10 mV of
swing. The column bench gives at most 0.137 V (slow_hot) over the four corners (`signoff run`, row
pullup_headroom).
