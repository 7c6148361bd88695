# =============================================================================
# noise_ktc.py : network capacitors, their roles and their kT/C
# =============================================================================

from collections import defaultdict

from measure.netlist import cmim_farad, subcircuit
from measure.wave import MeasureError

BOLTZMANN = 1.380649e-23
X_NODES = ("x1p", "x1n", "x2p", "x2n")


def network_capacitors(text, corner_cap, cell="atalf_scnet"):
    """Capacitance per side of each role in the network.

    A capacitor whose plate reaches an x node through one switch is switched
    onto that integrator, and its other plate names its role: the input, the
    output of A1 or A2, or a plate driver (a C_DC). A capacitor tied straight
    from an op-amp output to its x node integrates.
    """
    ports, body = subcircuit(text, cell)
    for port in X_NODES + ("vinp", "vinn", "o1p", "o1n", "o2p", "o2n"):
        if port not in ports:
            raise MeasureError(f"{cell} has no port {port}")
    reach = defaultdict(set)
    for _, nodes, model, _ in body:
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, _, source, _ = nodes
            reach[drain].add(source)
            reach[source].add(drain)
    roles = defaultdict(float)
    for instance, nodes, model, params in body:
        if model != "cap_cmim":
            continue
        value = cmim_farad(params, corner_cap)
        plates = set(nodes)
        if plates & {"o1p", "o1n"} and plates & {"x1p", "x1n"}:
            roles["c_f1"] += value
            continue
        if plates & {"o2p", "o2n"} and plates & {"x2p", "x2n"}:
            roles["c_f2"] += value
            continue
        switched = [(plate, {node[:2] for node in reach[plate] if node in X_NODES})
                    for plate in nodes]
        switched = [(plate, targets) for plate, targets in switched if targets]
        if len(switched) != 1 or len(switched[0][1]) != 1:
            raise MeasureError(f"{instance}: not one plate switched onto one integrator")
        plate, targets = switched[0]
        integrator = targets.pop()
        other = [node for node in nodes if node != plate][0]
        if other in ("vinp", "vinn") and integrator == "x1":
            role = "c_in"
        elif other in ("o2p", "o2n") and integrator == "x1":
            role = "c_fb"
        elif other in ("o1p", "o1n") and integrator == "x1":
            role = "c_d"
        elif other in ("o1p", "o1n") and integrator == "x2":
            role = "c_12"
        elif other in ports:
            raise MeasureError(f"{instance}: switched from port {other} onto {integrator}")
        else:
            role = f"c_dc_{integrator}"
        roles[role] += value
        roles[f"switched_{integrator}"] += value
    needed = ["c_f1", "c_f2", "c_in", "c_fb", "c_d", "c_12", "switched_x1", "switched_x2"]
    missing = [role for role in needed if roles[role] == 0]
    if missing:
        raise MeasureError(f"no capacitor found for {', '.join(missing)}")
    # both sides are in the netlist
    return {role: value / 2 for role, value in roles.items()}


def charge_variance(capacitance, kelvin):
    """Charge noise per clock period: kT/C in the sampling and the transfer phase."""
    return 2 * BOLTZMANN * kelvin * capacitance
