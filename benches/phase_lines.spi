* Phase and enable line wires between the blocks
* Written by scripts/phase_lines.py from the core's extraction on commit 9c425f7:
* each line's capacitance in the core less what the blocks' own extractions hold on it.
* Couplings to other nets are counted to ground.
XWP1 p1 0 cparasitic c=66.3f
XWP1B p1b 0 cparasitic c=80.1f
XWP2 p2 0 cparasitic c=80.5f
XWP2B p2b 0 cparasitic c=58.8f
XWEN en 0 cparasitic c=200.9f
XWENB enb 0 cparasitic c=262.8f
XWSH sh 0 cparasitic c=45.4f
XWSHB shb 0 cparasitic c=52.9f
