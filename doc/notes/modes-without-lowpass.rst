Modes bench with no lowpass
===========================

With the planted fault (R1 returned to vss) the modes bench printed no figure, because the lowpass
fit that gives f0 failed, and the sign-off counted the run as a crash instead of a missed row.

Cause: the other modes are judged at f0/100, f0 and 5 f0 of the lowpass run, so a failed fit stopped
the whole bench.

Fix: a well-formed lowpass response with no lowpass shape counts no mode (modes_ok = 0). A missing or
damaged file still makes the bench fail.
