# Driver interlock and latch

Two faults were found in the loop bench (ideal current into sw, ideal bias):

- The first driver blocked its switch while the other comparator asked for turn-on. The other
  comparator's early path keeps asking until sw has left its rail by Von, so MN could not turn on
  until sw was about halfway down. The interlock and the arming now use the other switch's gate
  state, taken at its gate.
- The latch held the switch on from its own gate state. A request that fell and rose again within
  the driver's delay found the hold still set and turned MP back on (two gate pulses in one cycle).
  The hold is now taken from the command at the taper's input, so it falls with the request.
