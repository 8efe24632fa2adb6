# Early turn-on path followed sw instead of leading it

The first early turn-on path pulled the comparator's gain node through a common-gate device with
its gate on a separate bias line. That node cannot fall below sw, so it followed sw down and
crossed the gain stage's threshold only when sw was a few hundred mV from the rail, however the
bias line was set.

Fix: the early path has its own node, which a device with its gate at the rail (vdda for
comparator_n, vss for comparator_p) passes from sw, and the output gate trips on that node at a
fixed fraction of vdda. Von then follows vdda, as the slew of sw does. A second small device pulls
the gain node along with sw, so the turn-off pair already asks for "on" when the early path hands
over.
