# Bias p-channel bodies on a floating well

The first LVS of the drawn array failed with "port vdd lacks 8 pfet_01v8 body, 6
pfet_01v8_lvt body": the n-well of the bias p group was one net of its own. Its tap rail was
drawn and contacted, and a via stack stood at the VDD trunk, but the trunk ended at the bias
channel's vdd track, below the tap row, so the stack touched nothing. The substrate taps hid the
same slip on VSS, since every p-tap joins through the substrate.

Both supply trunks now run the full height of the array, and every tap rail meets its trunk.
