from collections.abc import Mapping

COLUMNS = ("vload_re", "vload_im", "iload_re", "iload_im")


def sense_node(name):
    return f"prb_{name.lower()}"


def tian_elements(name, drive_node, load_node):
    """Probe of one loop break after Tian et al., "Striving for small-signal stability".

    VPRB carries the voltage injection (v(drive) - v(load)) and its branch current flows
    from the driving side into the load side. IPRB injects into the load side. EPRB copies
    the load-side voltage onto a node named from the probe, so the control lines can reach
    it without knowing the circuit's node names.
    """
    upper = name.upper()
    return [
        f"VPRB_{upper} {drive_node} {load_node} dc 0 ac 0",
        f"IPRB_{upper} 0 {load_node} dc 0 ac 0",
        f"EPRB_{upper} {sense_node(name)} 0 {load_node} 0 1",
    ]


def tian_control(probes, loads, load_source, fstart=1, fstop=10e9, points=10, before=None):
    """Control lines of the two AC runs per probe and load, each pair written to loop_{name}_{k}.txt.

    fstart is either one frequency for every probe or a mapping from each probe to its own.
    Every pair starts with 'destroy all', so the voltage run is always plot ac1. Plots
    made before these lines are lost. Every AC run starts with 'reset' and sets its load again,
    so that its operating point is found from the nodesets and not from the device states of the
    run before: on the R/C extraction the source stepping failed in some mismatch samples when it
    started from the converged solution of the run before, at the same load. before holds, for each
    load, control lines that come ahead of its runs (the bench's nodesets for that load).
    """
    if before is not None and len(before) != len(loads):
        raise ValueError(f"{len(before)} sets of lines before the loads for {len(loads)} loads")
    starts = fstart if isinstance(fstart, Mapping) else dict.fromkeys(probes, fstart)
    missing = [name for name in probes if name not in starts]
    if missing:
        raise ValueError(f"no start frequency for the probes {', '.join(missing)}")
    sweeps = {name: f"ac dec {points} {starts[name]:g} {fstop:g}" for name in probes}
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, load in enumerate(loads):
        setting = f"alter {load_source.lower()} dc = {load:.9g}"
        lines += ["", f"* LOAD {index}", *(before[index] if before is not None else [])]
        for name in probes:
            voltage, current = f"vprb_{name.lower()}", f"iprb_{name.lower()}"
            lines += [
                "destroy all",
                "reset", setting,
                f"alter @{voltage}[acmag] = 1",
                sweeps[name],
                f"alter @{voltage}[acmag] = 0",
                "reset", setting,
                f"alter @{current}[acmag] = 1",
                sweeps[name],
                f"alter @{current}[acmag] = 0",
                f"let vload_re = real(ac1.v({sense_node(name)}))",
                f"let vload_im = imag(ac1.v({sense_node(name)}))",
                # The load takes the 1 A injection less what the probe returns to the driving side.
                f"let iload_re = real(i({voltage})) + 1",
                f"let iload_im = imag(i({voltage}))",
                f"wrdata loop_{name}_{index}.txt {' '.join(COLUMNS)}",
            ]
    return lines
