Trim DAC steps shrink near full code at ss
==========================================

The first trim DAC had 8-fin sign switches. In a sweep of all 63 codes on the summer behind the CTLE (scratch runs of ``frontend_trim.sp`` at vga2's common mode of 0.5 V, schematic), the steps at tt and ff stayed within 5% of the mean, but at ss the last steps on each side were 22% and 26% short of it.

At full code the sign switch carries about 0.15 mA from the summer output, near 0.52 V at ss. With 8 fins it needs so much gate drive that the shared node between the switches sinks low enough to pull the 16-weight stack out of saturation, so the current stops growing with the code. The fix gives each sign switch 16 fins. The largest step deviation at ss fell to 0.02 of a step, and each added switch drain is still small beside the summer's 256-fin main pair on the same output.

The larger switches also raise the stacks' drain voltage, and with it the current at every code, by about 7% at ss. The two top devices of each stack were narrowed (6 and 7 fins a unit against 8) to bring full code back under 0.15 mA at ss.
