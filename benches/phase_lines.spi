* Phase and enable line wires between the blocks
* These are estimates until the analog core is extracted, taken from the top level's
* wire loads: the phase and enable lines run past both sections, about 400 um each, and
* the S/H lines are short.
XWP1 p1 0 cparasitic c=60f
XWP1B p1b 0 cparasitic c=60f
XWP2 p2 0 cparasitic c=60f
XWP2B p2b 0 cparasitic c=60f
XWEN en 0 cparasitic c=60f
XWENB enb 0 cparasitic c=60f
XWSH sh 0 cparasitic c=20f
XWSHB shb 0 cparasitic c=20f
