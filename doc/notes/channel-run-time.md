# Channel: run time on this machine

The 100-period channel run at tt took 38 minutes on one thread in a sign-off run on 2026-12-21,
where an earlier machine took 9.5 to 10.5 minutes. The range run at tt did not finish within its
40-minute allowance on a loaded machine.

The circuit is not the cause. Two 12-period step runs at tt started together, one of the channel as
it now stands and one of the first channel, took 4.7 and 4.6 minutes, 21 to 23 s a period, with
11900 and 11700 time points (about 920 a period). The machine spends about four times as long on a
time point as the earlier one did. The C2V's wider input pair and the gain stage's trim devices add
some devices but no time points.

Fix: the channel, range and overload testbenches now have 100 minutes each, the hold and wake runs
60 and the offset runs 40, and the range run covers 60 periods instead of 100. The whole sign-off
then took 56 minutes on 8 cores in a clean clone (.ci/run, 3345 s, at commit 84777da), against
the 30 minutes aimed at.
