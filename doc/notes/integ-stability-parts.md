# Stability bench on the drawn integrator

- Seen: once stilmon_integ had a layout in the converter configuration, the stability bench stopped with `unknown subckt: ... stilmon_integ_buffer` (commit c1a147d, `signoff sim signoff/stilmon.toml stability --corner tt`).
- Cause: the drawn block is extracted flat, so the buffer, switch and array subcircuits that the bench places one by one exist only in the schematic.
- Fix: stilmon_integ_buffer, stilmon_integ_switch and stilmon_integ_array are listed as cells with the integrator netlist as their schematic, as the comparator's stage and switch are (commit 2fb7fc3).

The buffer has since become a drawn cell of its own, and the bench opens its extraction (the note on the buffer's wiring). The switch and the array are still schematic copies.
