"""Small-signal and noise model of the Ascivo channel, built from block operating points."""
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12


class ModelError(ValueError):
    pass


# DEVICE NOISE
@dataclass
class Device:
    """One MOS instance at its operating point, with the PSP flicker parameters of one finger."""
    name: str
    ids: float  # A, magnitude
    gm: float  # S
    gmb: float  # S
    gds: float  # S
    fingers: int
    nfa: float  # 1/(V m^4), NFALW scaled to the finger's area by PSP (lp_nfa)
    nfb: float  # 1/(V m^2)
    nfc: float  # 1/V
    ef: float  # frequency exponent
    tox: float  # m
    epsrox: float
    cgd: float = 0.0  # F, gate to drain
    fnt: float = 1.0  # PSP thermal noise factor FNT

    def __post_init__(self):
        for name in ("ids", "gm", "gmb", "gds", "nfa", "nfb", "nfc", "ef", "tox", "epsrox", "cgd", "fnt"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"device {self.name}: {name} is not a finite number ({value!r})")
        if self.ids <= 0 or self.gm <= 0 or self.gmb < 0 or self.gds < 0 or self.fingers < 1 or self.tox <= 0:
            raise ModelError(f"device {self.name}: ids, gm, fingers and tox must be positive, gmb and gds not negative")


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def slope_factor(device):
    return 1 + device.gmb / device.gm


def inversion_charge(device, temp_c):
    """Normalised source charge q of the EKV charge model, from gm n UT / ID = 1 / (1 + q)."""
    return max(device.ids / (device.gm * slope_factor(device) * thermal_voltage(temp_c)) - 1, 0.0)


def thermal_current_psd(device, temp_c):
    """Channel thermal noise, FNT 4kT n gm (4q + 3) / (6 (q + 1)) in A^2/Hz: 2qID in weak inversion, 4kT (2/3) n gm in strong."""
    q = inversion_charge(device, temp_c)
    kt = BOLTZMANN * (temp_c + 273.15)
    return device.fnt * 4 * kt * slope_factor(device) * device.gm * (4 * q + 3) / (6 * (q + 1))


def flicker_current_psd(device, frequency, temp_c):
    """PSP 103 flicker noise in saturation, A^2/Hz.

    A finger's density at 1 Hz is q^2 ID^2 B / (2 Cox^2 n^2 UT q (1 + q)), with the charge term
    B = NFA ln(1 + x) + NFB N1 (x - ln(1 + x)) + NFC N1^2 (ln(1 + x) - x + x^2 / 2),
    x = 2q the source charge over n UT Cox (the drain end pinched off) and N1 = Cox n UT / q; it
    falls as 1/f^EF. Cox = EPSROX eps0 / TOX. ID is shared by the fingers, so the device's density
    is that of one finger times NF with ID / NF in it.
    """
    phit = thermal_voltage(temp_c)
    n = slope_factor(device)
    q = max(inversion_charge(device, temp_c), 1e-9)
    x = 2 * q
    cox = device.epsrox * EPSILON_0 / device.tox
    n1 = cox * n * phit / CHARGE
    log_term = math.log1p(x)
    charge_term = (device.nfa * log_term + device.nfb * n1 * (x - log_term)
                   + device.nfc * n1 ** 2 * (log_term - x + x * x / 2)) / (2 * q * (1 + q))
    at_1hz = CHARGE ** 2 * device.ids ** 2 * charge_term / (device.fingers * cox ** 2 * n ** 2 * phit)
    return at_1hz / np.asarray(frequency, dtype=float) ** device.ef


def device_current_psd(device, frequency, temp_c):
    return thermal_current_psd(device, temp_c) + flicker_current_psd(device, frequency, temp_c)


def resistor_current_psd(conductance, temp_c):
    """4kT G in A^2/Hz; a pseudo-resistor at zero bias is a conductance in thermal equilibrium."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * conductance


# OTA
OTA_ROLES = ("M1a", "M2a", "M1b", "M2b", "M3a", "M3b", "M4a", "M4b", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12")


@dataclass
class Ota:
    """TRFC OTA: devices by schematic name, each a list of segments."""
    devices: dict
    folding_wire: float = 0.0  # F, wire from inn to the folding node x2

    def __post_init__(self):
        missing = [role for role in OTA_ROLES if not self.devices.get(role)]
        if missing:
            raise ModelError(f"OTA devices missing: {', '.join(missing)}")

    def total(self, role, quantity):
        return sum(getattr(device, quantity) for device in self.devices[role])

    def mirror_gain(self, mirror):
        """Recycling mirror current gain, output over diode, from the simulated gm (3 by design)."""
        return self.total(f"{mirror}a", "gm") / self.total(f"{mirror}b", "gm")

    @property
    def transconductance(self):
        """Gm = gm1a + K gm1b: the outer pair reaches the folding nodes through the recycling mirrors."""
        inp_side = self.total("M1a", "gm") + self.mirror_gain("M4") * self.total("M1b", "gm")
        inn_side = self.total("M2a", "gm") + self.mirror_gain("M3") * self.total("M2b", "gm")
        return (inp_side + inn_side) / 2

    def _cascode(self, cascode, below):
        """Output resistance of a cascode over a source resistance, and the share of its own noise that reaches the drain."""
        source = 1 / sum(self.total(role, "gds") for role in below)
        boost = self.total(cascode, "gm") + self.total(cascode, "gmb")
        resistance = source + (1 + boost * source) / self.total(cascode, "gds")
        return resistance, 1 / (1 + boost * source)

    @property
    def miller_capacitance(self):
        """M2a's gate-drain and wire capacitance to x2 times x2's swing over the output's, a feedback capacitance from out to gn."""
        conductance = sum(self.total(role, quantity) for role, quantity in (("M6", "gm"), ("M6", "gmb"), ("M6", "gds"), ("M2a", "gds"), ("M4a", "gds")))
        return (self.total("M2a", "cgd") + self.folding_wire) * self.total("M6", "gds") / conductance

    @property
    def output_resistance(self):
        down, _ = self._cascode("M6", ("M2a", "M4a"))
        up, _ = self._cascode("M8", ("M10",))
        return down * up / (down + up)

    @property
    def dc_gain(self):
        return self.transconductance * self.output_resistance

    def noise_gains(self):
        """Drain-current noise of each device to the output current, in A/A.

        The tail, MB and its diode move both folding nodes alike and cancel at the output mirror,
        so they are left out, as are the bias and reference blocks, which enter in common mode or
        at unity gain to the output.
        """
        k3, k4 = self.mirror_gain("M3"), self.mirror_gain("M4")
        gains = {"M1a": 1.0, "M2a": 1.0, "M3a": 1.0, "M4a": 1.0, "M10": 1.0,
                 "M1b": k4, "M2b": k3, "M3b": k3, "M4b": k4,
                 "M9": self.total("M10", "gm") / self.total("M9", "gm")}
        gains["M5"] = self._cascode("M5", ("M1a", "M3a"))[1]
        gains["M6"] = self._cascode("M6", ("M2a", "M4a"))[1]
        gains["M7"] = self._cascode("M7", ("M9",))[1]
        gains["M8"] = self._cascode("M8", ("M10",))[1]
        # M11 carries the fixed current of M2b, so its noise reaches M3b only through M3b's gds
        for cascode, diode, gain in (("M11", "M3b", k3), ("M12", "M4b", k4)):
            gains[cascode] = gain * self.total(diode, "gds") / (self.total(cascode, "gm") + self.total(cascode, "gmb"))
        return gains

    def role_noise_psd(self, frequency, temp_c):
        """Each role's share of the differential input-referred voltage noise, V^2/Hz: gain^2 S_id over Gm^2."""
        frequency = np.asarray(frequency, dtype=float)
        shares = {}
        for role, gain in self.noise_gains().items():
            total = sum(device_current_psd(device, frequency, temp_c) for device in self.devices[role])
            shares[role] = gain ** 2 * total / self.transconductance ** 2
        return shares

    def input_noise_psd(self, frequency, temp_c):
        return sum(self.role_noise_psd(frequency, temp_c).values())


# BAND
def band_corners(gain_db, reference_hz=10.0, low_hz=1e-5, high_hz=1e6, per_decade=200):
    """First rising and last falling crossing of gain_db(f) with gain_db(reference) - 3 dB, log-interpolated."""
    frequency = np.geomspace(low_hz, high_hz, int(per_decade * math.log10(high_hz / low_hz)) + 1)
    gain = np.asarray(gain_db(frequency), dtype=float)
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)):
        raise ModelError("gain curve is not finite over the sweep")
    level = float(gain_db(np.array([reference_hz]))[0]) - 3
    above = gain >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(rising) or not len(falling) or rising[0] > falling[-1]:
        raise ModelError(f"no band around {reference_hz} Hz between {low_hz} and {high_hz} Hz")

    def crossing(index):
        low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
        return 10 ** (low + (level - gain[index]) * (high - low) / (gain[index + 1] - gain[index]))

    return crossing(rising[0]), crossing(falling[-1])


# CHANNEL
@dataclass
class Channel:
    """Capacitive-feedback channel: Cin into the OTA inputs gp and gn, Cf and a pseudo-resistor across each."""
    corner: str
    temp_c: float
    cin: float  # F, input capacitor of one side
    cf: float  # F, feedback capacitor, the pseudo-resistor's own capacitance and the OTA's wire from gn to out
    cp_gn: float  # F, gn to ground besides Cin and Cf: OTA gates, wires, restore switch
    c_gp: float  # F, all of gp to ground: Cin, Cf and the same parasitics
    conductance: float  # S, pseudo-resistor across Cf at operating point
    shift_gain: float  # fb over out: the level shift between the output and gn's pseudo-resistor
    c_load: float  # F, sampling load and the OTA's own output capacitance
    ota: Ota
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("cin", "cf", "conductance", "shift_gain", "c_load"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.cp_gn < 0 or self.c_gp < self.cin:
            raise ModelError("the parasitic capacitance of gn must not be negative, nor gp's total under Cin")

    @property
    def feedback_capacitance(self):
        return self.cf + self.ota.miller_capacitance

    @property
    def feedback_factor(self):
        return self.feedback_capacitance / (self.cin + self.feedback_capacitance + self.cp_gn)

    @property
    def loop_error(self):
        """1 / (beta A0): the finite OTA gain's share of the gain error."""
        return 1 / (self.feedback_factor * self.ota.dc_gain)

    @property
    def midband_gain(self):
        return self.cin / self.feedback_capacitance / (1 + self.loop_error)

    @property
    def dc_conductance(self):
        """gn's pseudo-resistor seen from the output: its far end follows out through the level shift."""
        return self.shift_gain * self.conductance

    @property
    def f_hp(self):
        return self.dc_conductance / (2 * math.pi * self.feedback_capacitance)

    @property
    def f_lp(self):
        """beta Gm / (2 pi CL,eff), CL,eff = CL + Cf (1 - beta): the feedback network loads the output."""
        loaded = self.c_load + self.feedback_capacitance * (1 - self.feedback_factor)
        return self.feedback_factor * self.ota.transconductance / (2 * math.pi * loaded)

    def _low_pass(self, s):
        return 1 / (1 + s / (2 * math.pi * self.f_lp)) / (1 + self.loop_error)

    def transfer(self, frequency):
        """Differential gain, output over input: Cin Zf s, Zf = 1 / (g G + s Cf), times the closed-loop pole."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        feedback = 1 / (self.dc_conductance + s * self.feedback_capacitance)
        return self.cin * s * feedback * self._low_pass(s)

    def output_noise_shares(self, frequency):
        """Output noise by source, V^2/Hz: each OTA role through the noise gain, each pseudo-resistor's 4kTG through its node."""
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * math.pi * frequency
        feedback = 1 / (self.dc_conductance + s * self.feedback_capacitance)
        noise_gain = 1 + feedback * s * (self.cin + self.cp_gn)
        gp_node = self.conductance + s * self.c_gp
        current = resistor_current_psd(self.conductance, self.temp_c)
        closed_loop = np.abs(self._low_pass(s)) ** 2
        shares = {role: psd * np.abs(noise_gain) ** 2 * closed_loop for role, psd in self.ota.role_noise_psd(frequency, self.temp_c).items()}
        shares["pseudo_res_gn"] = current * np.abs(feedback) ** 2 * closed_loop
        shares["pseudo_res_gp"] = current * np.abs(noise_gain / gp_node) ** 2 * closed_loop
        return shares

    def output_noise_psd(self, frequency):
        return sum(self.output_noise_shares(frequency).values())

    def input_noise(self, frequency):
        """Input-referred density, V/rtHz."""
        return np.sqrt(self.output_noise_psd(frequency)) / np.abs(self.transfer(frequency))

    def corners(self, reference_hz=10.0):
        """High- and low-pass corners read off the transfer as the ac bench reads them: 3 dB under the gain at reference_hz."""
        return band_corners(lambda frequency: 20 * np.log10(np.abs(self.transfer(frequency))), reference_hz)

    # FILE
    def to_dict(self):
        data = asdict(self)
        data["ota"] = {"folding_wire": self.ota.folding_wire,
                       "devices": {role: [asdict(device) for device in devices] for role, devices in self.ota.devices.items()}}
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data):
        try:
            ota = Ota({role: [Device(**device) for device in devices] for role, devices in data["ota"]["devices"].items()},
                      folding_wire=data["ota"]["folding_wire"])
            fields = {key: value for key, value in data.items() if key != "ota"}
            return cls(ota=ota, **fields)
        except (KeyError, TypeError, AttributeError) as error:
            raise ModelError(f"model file: {error}")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}")
        return cls.from_dict(data)
