# tdc_bias: start-up slower than the 500 ns target

## Design

After the supply ramp, the vbn line is charged by the 40 uA of the M9 and M10 source until the diode M15 takes that current over, and the vbp line is discharged by the M3 and M4 sink in the same way. The bias core itself settles about 100 ns after the ramp ends.

## Failure

In the CI run of commit 97126e4 the `startup` bench measures 633 ns at tt, 584 ns at ss_cold and 700 ns at ff_hot, which meets the 1000 ns limit but misses the 500 ns target. The vbn line is the later one at every corner.

## Cause

The end of the transient is a single pole formed by the gate load and the diode. At tt, M15 has a transconductance of 163 uS at 40 uA, and the 837 starving gates present 19.8 pF, so the time constant is about 125 ns. Reaching 1 % takes about four time constants after the line has slewed. The branch current and the diode are both fixed by the starving ratio, so no sizing inside the mirror shortens it.

## Possible fix

A start-up current that is added to the vbn and vbp branches while the lines are far from their final value, and released before they arrive, would shorten the slewing part. It will not change the final time constant.
