# Converter benches: failures met during design

## First conversion after the operating point

The operating point starts the converter in hold with floating top plates, which ngspice settled near 1.1 V. The first conversion read wrong coarse codes at ss_cold and an early FIRE at tt.

Fix: every transient starts with one warm-up conversion that is not read (converter.Timing).
