#!/usr/bin/env python3
"""LNA datasheet generator"""

import argparse
import ast
import csv
import io
import json
import math
import re
import string
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lnamodel import circuit  # noqa: E402
from lnamodel.corners import worst  # noqa: E402
from lnamodel.twotone import INTERCEPT_AGREEMENT_DB, LEVELS_DBM, TONES_HZ, WEAK_LEVELS_DBM  # noqa: E402
from mazecoil import coupling  # noqa: E402
from mazecoil.coilfile import GeometryError, load  # noqa: E402
from runlog import TEMPERATURE_COLUMNS  # noqa: E402
import runlog  # noqa: E402
from mazecoil.spiral import Coil  # noqa: E402

COMMAND = "make datasheet"
CONFIG = "signoff/lna.toml"
TWO_TONE_CONFIG = "benches/two_tone.toml"
LARGE_SIGNAL_CONFIG = "benches/large_signal.toml"
LARGE_SIGNAL_COMMAND = "make large-signal"

# Large-signal benches: the corners that make large-signal runs, the log that
# prints the figures, and the figures in each run folder of a corner, named by
# the suffix that an --at setting adds to the corner
LARGE_SIGNAL = {
    "wake_envelope": (("tt", "ss_cold"), "post.log", {"": ["envelope_settle_us", "output_power_dbm"]}),
    "max_input": (("tt", "ff_cold"), "run.log", {"_max_input_enable_1.0": ["max_input_dbm_on"],
                                                 "_max_input_enable_0.0": ["max_input_dbm_off"]}),
}
MAX_INPUT_MODES = (("EN high", "max_input_dbm_on"), ("EN low", "max_input_dbm_off"))
MAX_INPUT_SET_BY = re.compile(r"^max_input: (EN high|EN low), set by (\S+) (\S+)\s*$", re.MULTILINE)
TWO_TONE_BENCH = "two_tone"
MODEL_BENCH = "model"
MODEL_LOW_GAIN_BENCH = "model_low_gain"
MODEL_TWO_TONE_BENCH = "model_two_tone"
MODEL_BENCHES = (MODEL_BENCH, MODEL_TWO_TONE_BENCH, MODEL_LOW_GAIN_BENCH)
MODES_BENCH = "modes"
OFF_BENCH = "off"
LOW_GAIN = {"lowgain": 1}

# Runs that must have been made before the datasheet, and the command of each
SWEEP_PLOTS = {"doc/sweeps_two_tone.png": "make sweeps", "doc/sweeps_sfdr.png": "make sweeps"}
LAYOUT_PICTURE = ("doc/lna_core_layout.png", "make picture")
MACRO_PICTURE = ("doc/lna_macro_layout.png", "make macro-picture")
MACRO_GDS = ("build/gds/lna_macro.gds", "make macro")
TEMPERATURE_CSV = ("build/temperature/temperature.csv", "make temperature")
TEMPERATURE_PICTURE = ("doc/temperature.png", "make temperature")
TEMPERATURE_TABLE = (-40, 27, 85)
MACRO = "lna_macro"
MACRO_PORTS = ("RFIN", "RFOUT", "IBIAS", "EN", "LOWGAIN", "VDD", "VDDO", "VSS")

# Figures that the text and the plots use, beyond the rows' own
NEEDED = {
    "sparam": ["s21_db", "s11_max_db", "s22_db", "k_min", "mu_min", "s11_min_freq_ghz", "s21_peak_freq_ghz",
               "s21_low_gain_db", "gain_step_db"],
    "noise": ["nf_max_db", "nf_center_db"],
    "supply": ["idd_ma", "ibias_compliance_v", "i_follower_ma"],
    MODES_BENCH: ["idd_on_ma", "off_current_ua", "turn_off_us", "wake_up_us", "current_wake_up_us",
                  "gate_wake_up_us", "vb6_wake_up_us", "low_gain_current_change_pct"],
    MODEL_BENCH: ["s21_db", "s21_error_db", "nf_db", "iip3_dbm", "iip3_input_dbm", "iip3_follower_dbm",
                  "sfdr_db", "transistor_s21_db"],
    MODEL_TWO_TONE_BENCH: ["iip3_dbm", "iip3_error_db", "transistor_iip3_dbm", "transistor_iip3_spread_db"],
    MODEL_LOW_GAIN_BENCH: ["s21_db", "s21_error_db", "nf_db", "iip3_dbm", "iip3_input_dbm", "iip3_follower_dbm",
                           "iip3_switch_dbm", "iip3_error_db", "sfdr_db", "transistor_s21_db",
                           "transistor_iip3_dbm"],
    TWO_TONE_BENCH: ["iip3_dbm", "p1db_in_dbm"],
}

# Curve files that the decks write into each run folder
CURVES = {
    "sparam": ("sparam_curves.dat", ["frequency", "s11db", "s21db", "s22db", "k", "mu"]),
    "noise": ("noise_curve.dat", ["frequency", "nf"]),
}

# Stale results: any of these newer than values.csv
DESIGN_INPUTS = ["signoff/lna*.toml", "benches/*.sp", "benches/*.spice", "netlist/*.spice", "coils/*.spice",
                 "build/gds/lna_core.gds"]

BAND = (2.40e9, 2.48e9)
PLOT_SIZE = (6.4, 4.2)
PLOT_DPI = 100
GROUP_STYLES = ["-", "--", ":", "-."]
CORNER_COLOURS = ["black", "tab:red", "tab:blue", "tab:green", "tab:purple", "tab:orange", "tab:brown"]
COIL_FREQUENCIES = np.geomspace(1e8, 1e10, 241)


UNITS = [("_dbm", "dBm"), ("_db", "dB"), ("_ghz", "GHz"), ("_ma", "mA"), ("_ua", "uA"), ("_us", "us"),
         ("_pct", "%"), ("_v", "V"), ("_freq", "Hz")]
PREFIX_UNITS = [("v_", "V"), ("i_", "A"), ("idd", "A")]

DESCRIPTIONS = {
    "sparam": {
        "s21_db": "S21 at 2.44 GHz",
        "s21_min_band_db": "S21, least over 2.40 to 2.48 GHz",
        "s11_max_db": "S11, worst over 2.40 to 2.48 GHz",
        "s22_db": "S22 at 2.44 GHz",
        "s11_min_freq": "Frequency of the S11 minimum",
        "s11_min_freq_ghz": "Frequency of the S11 minimum",
        "s21_peak_freq": "Frequency of the S21 peak",
        "s21_peak_freq_ghz": "Frequency of the S21 peak",
        "k_min": "Rollett K, least over 0.1 to 10 GHz",
        "mu_min": "mu, least over 0.1 to 10 GHz",
        "s21_low_gain_db": "S21 at 2.44 GHz with LOWGAIN high",
        "gain_step_db": "Gain step, S21 less S21 with LOWGAIN high, at 2.44 GHz",
    },
    "noise": {
        "nf_max_db": "NF, worst over 2.40 to 2.48 GHz, 290 K source",
        "nf_center_db": "NF at 2.44 GHz, 290 K source",
    },
    "supply": {
        "idd": "Current of the supply source (negative while it supplies)",
        "v_vdd": "V(VDD) at the pin",
        "v_vss": "V(VSS) at the core's landing",
        "i_m1": "Current of M1, through DEGEN",
        "i_follower": "Current of the follower, from VDDO",
        "i_vss": "Current at the core's VSS pin",
        "v_ibias": "V(IBIAS)",
        "v_gate": "V(GATE), M1's gate",
        "v_cascode": "V(CASCODE), M1's drain",
        "v_degen": "V(DEGEN)",
        "v_tank": "V(TANK)",
        "v_vb6": "V(VB6), M6's gate",
        "v_source": "V(SOURCE), the follower's output",
        "idd_ma": "Supply current, VDD, VDDO and IBIAS together",
        "i_m1_ma": "Current of M1, through DEGEN",
        "i_follower_ma": "Current of the follower, from VDDO",
        "i_vss_ma": "Current at the core's VSS pin",
        "m1_margin_v": "V_DS - V_DSAT of M1",
        "m2_margin_v": "V_DS - V_DSAT of M2",
        "m6_margin_v": "V_DS - V_DSAT of M6",
        "ibias_compliance_v": "VDD - V(IBIAS)",
    },
    MODES_BENCH: {
        "idd_on": "Supply current, VDD and VDDO, before EN falls",
        "idd_off": "Supply current with EN low",
        "idd_settled": "Supply current after EN rises again",
        "gate_settled": "V(GATE) after EN rises again",
        "vb6_settled": "V(VB6) after EN rises again",
        "idd_low_gain": "Supply current with LOWGAIN high",
        "en_high": "EN's high level",
        "t_en_fall": "Time of EN's falling edge at the pin",
        "t_en_rise": "Time of EN's rising edge at the pin",
        "t_current_off": "Time from which the supply current stays below 1 % of its on value",
        "t_current_settled": "Time from which the supply current stays within 1 %",
        "t_gate_settled": "Time from which V(GATE) stays within 2 mV",
        "t_vb6_settled": "Time from which V(VB6) stays within 2 mV",
        "idd_on_ma": "Supply current, VDD and VDDO, with EN high",
        "off_current_ua": "Supply current, VDD and VDDO, with EN low and IBIAS off",
        "turn_off_us": "Turn-off, EN falling until the supply current is below 1 % of its on value",
        "current_wake_up_us": "EN rising until the supply current is within 1 %",
        "gate_wake_up_us": "EN rising until V(GATE) is within 2 mV",
        "vb6_wake_up_us": "EN rising until V(VB6) is within 2 mV",
        "wake_up_us": "Wake-up, the latest of the three above",
        "low_gain_current_change_pct": "Change of the supply current when LOWGAIN rises",
    },
    OFF_BENCH: {
        "idd_off": "Supply current, VDD and VDDO, with EN low from power-up and IBIAS left on",
        "off_current_ua": "Supply current, VDD and VDDO, with EN low from power-up and IBIAS left on",
    },
    MODEL_BENCH: {
        "s21_db": "S21 at 2.44 GHz, model",
        "s11_max_db": "S11, worst in the band, model",
        "s21_error_db": "Model S21 less transistor S21",
        "transistor_s21_db": "S21 at 2.44 GHz, transistors",
        "nf_db": "NF, model",
        "iip3_dbm": "IIP3 of the amplifier, model",
        "iip3_input_dbm": "IIP3 of the input stage, model",
        "iip3_follower_dbm": "IIP3 of the follower, model",
        "sfdr_db": "SFDR in 20 MHz, model",
    },
    MODEL_TWO_TONE_BENCH: {
        "s21_db": "S21 at 2.44 GHz, model (two-tone bench)",
        "s11_max_db": "S11, worst in the band, model (two-tone bench)",
        "nf_db": "NF, model (two-tone bench)",
        "iip3_dbm": "IIP3 of the amplifier, model (two-tone bench)",
        "iip3_input_dbm": "IIP3 of the input stage, model (two-tone bench)",
        "iip3_follower_dbm": "IIP3 of the follower, model (two-tone bench)",
        "sfdr_db": "SFDR in 20 MHz, model (two-tone bench)",
        "iip3_error_db": "IIP3 error of the model against the transistors",
        "transistor_iip3_dbm": "IIP3, transistors",
        "transistor_iip3_spread_db": "Spread of the transistor intercepts at -35 and -30 dBm",
    },
    MODEL_LOW_GAIN_BENCH: {
        "s21_db": "S21 at 2.44 GHz in low gain, model",
        "s11_max_db": "S11 in low gain, worst in the band, model",
        "s21_error_db": "Model S21 less transistor S21, low gain",
        "transistor_s21_db": "S21 at 2.44 GHz in low gain, transistors",
        "nf_db": "NF in low gain, model",
        "iip3_dbm": "IIP3 of the amplifier in low gain, model",
        "iip3_input_dbm": "IIP3 of the input stage in low gain, model",
        "iip3_follower_dbm": "IIP3 of the follower in low gain, model",
        "iip3_switch_dbm": "IIP3 of the low-gain switch, model",
        "iip3_error_db": "IIP3 error of the model against the transistors, low gain",
        "transistor_iip3_dbm": "IIP3 in low gain, transistors",
        "transistor_iip3_spread_db": "Spread of the transistor intercepts at -30 and -25 dBm, low gain",
        "sfdr_db": "SFDR in 20 MHz in low gain, model",
    },
    TWO_TONE_BENCH: {
        "iip3_dbm": "IIP3, two-tone transient",
        "p1db_in_dbm": "Input 1 dB compression point",
        "model_iip3_dbm": "IIP3, model at the same corner",
        "model_p1db_in_dbm": "Input 1 dB compression point, model",
        "iip3_error_db": "Model IIP3 less the two-tone's",
        "p1db_error_db": "Model compression point less the two-tone's",
    },
}

PORTS = {
    "RFIN": "RF input from a 50 ohm source, through the RFIN pad (100 fF) and coil_lg",
    "RFOUT": "RF output into 50 ohm, DC-free, through the RFOUT pad (100 fF)",
    "IBIAS": "Reference current input, 200 uA pushed in from VDD",
    "VDD": "Supply of the input stage, the tank, the bias and the decoupling",
    "VDDO": "Supply of the output follower alone",
    "VSS": "Ground and substrate",
    "VSSO": "Ground of the RFOUT pad's ring segment, a ground pad beside RFOUT",
    "EN": "Enable, a static CMOS level in the VDD domain: high on, low off",
    "LOWGAIN": "Gain select, a static CMOS level in the VDD domain: high for the low-gain mode",
}

PINS = {
    "IN": "coil_lg's core end, to M1's gate through C_in",
    "DEGEN": "coil_ls's upper end, M1's sources",
    "VSS left": "VSS landing of coil_ls's lower end and the VSS pad's lead",
    "VSS bottom": "end of the VSS bus at the bottom band's capacitor plates, joined to the landing in the core",
    "VSS": "ground",
    "IBIAS": "reference current input",
    "OUT": "output, C_out's bottom plate, to the RFOUT pad",
    "TANK": "coil_ld's lower end, M2's drains",
    "VDD": "supply of the input stage, the tank, the bias and the decoupling",
    "VDDO": "supply of the follower's M5",
    "EN": "enable input, to the gates of the EN inverter",
    "LOWGAIN": "gain select input, to the gates of the LOWGAIN inverter",
}

EDGES = ["left", "bottom", "top", "right"]

TEMPLATE = """\
# mazecoil-lna datasheet

This file is generated by `$command` (scripts/datasheet.py) from the results of the runs that it names. Edit the script, not this file.

mazecoil-lna is a low-noise amplifier for the 2.40 to 2.48 GHz receive path of a Wi-Fi and Bluetooth transceiver, on IHP SG13G2 at 1.2 V. An inductively degenerated cascode drives an LC tank, and a source follower drives the 50 ohm output through a series capacitor. The IP is one macro, lna_macro ($macro_size): the drawn active core (lna_core, $core_size) and three spiral coils on TopMetal2 with their leads and substrate-tie rings. The RF pads and their ring segments stay the chip's. Every figure here uses the coil calculator's models of the drawn coils, with the mutual inductance of each pair. Where the source reads "extracted core", the core is simulated as Magic extracts it (devices finger by finger and wiring capacitance, no inductance).

$verdict_text

## Ports

You connect the amplifier at the ports below, listed in the order of the subcircuit lna (netlist/lna.spice).

$port_table

coil_lg runs from RFIN to IN, coil_ls from DEGEN to the VSS landing, and coil_ld from VDD to TANK. The VSS pad, its lead and the landing are part of the top level (vss_return), so the bond wire bounds below are the wires' alone.

## The macro

![The macro](lna_macro_layout.png)

lna_macro is $macro_size (`make macro`, `make macro-picture`): coil_lg on the left, coil_ls beside it, coil_ld above the core. Each coil's tie ring is tied to the core's substrate ring by Metal1. You place the macro as one block and land the pads' wires on its ports. Each port is labelled in the top cell on the metal of what lands there, at that metal's width. RFIN is the far end of coil_lg's lead, and VSS is the core's landing, where coil_ls's ground end arrives and where the VSS pad's lead must arrive too. Positions are the centre of each port's pin box in um from the macro's lower-left corner.

$macro_pin_table

The coils couple where they sit. The calculator sums the mutual inductance over each pair's whole circuits (spiral, underpass and leads), and the coupled-coil subcircuit (coils/coils_coupled.spice) holds it as a K card for each pair, so every figure in this datasheet counts it. The factor k is M over the square root of the two Ls0 (`$command` on coils/coils.toml).

$coupling_table

## Pins of the core

The core's pins are labelled on its edges in layout/lna_core.py. The table lists them in that drawing's order (the left edge from bottom to top, then the bottom and top edges from left to right). A position is the pin's centre along its edge, in um from the core's lower-left corner.

$pin_table

## Bias and power-up

IBIAS takes a reference current of 200 uA, which your bias generator pushes in from VDD. The generator must keep regulating while its output sits at V(IBIAS), and the amplifier leaves it a compliance of VDD - V(IBIAS). The specification asks for at least $compliance_limit V, and the least that the amplifier leaves is $compliance_worst V at $compliance_corner. Expect the supply currents below, which include the 200 uA of IBIAS. The reference's drain sits one cascode V_GS below VDD, where M1's drain sits, so M1's and the follower's currents stay within 5 % of their typical values at the sign-off corners (rows m1_current and follower_current). At fast transistors with 1.32 V and 85 C both run above that band.

$bias_table

The supply bench ramps one supply from 0 V to VDD in $ramp, which feeds VDD and VDDO through their bond wires together. The 200 uA reference is an ideal current source from the same node, so it flows from the first instant. Every figure in the table above is averaged from $window_start to $window_stop, after the ramp. The bench therefore shows only that the amplifier reaches its operating point after this one ramp. The following were not simulated, and you must check them in your own power-up sequence:

- VDD and VDDO rising at different times or rates,
- IBIAS arriving before or after the supplies, or being absent,
- the bias generator's own compliance and start-up while VDD rises,
- the settling time, and any ramp other than $ramp,
- an RF signal present during power-up or wake-up.

## Modes

Two static CMOS inputs in the VDD domain select the mode. Each drives the gates of a small inverter in the core and draws no DC current.

| EN | LOWGAIN | Mode |
|---|---|---|
| low | either | off, the supply current is leakage |
| high | low | high gain, the mode that the specification's rows judge |
| high | high | low gain, about 10 dB less gain for strong signals |

With EN low, NMOS switches pull VB and VB6 to VSS, so M1, M6 and the bias legs carry no current. Your bias generator should switch IBIAS off with EN. If it does not, its 200 uA flows to VSS through R_f and the VB switch, and the VB6 switch holds M6 off, which the row off_current_ibias_left_on holds at every corner (benches/off.sp, EN low from power-up with IBIAS left at 200 uA). With LOWGAIN high, a PMOS switch in series with an rppd loads the tank from TANK to VDD beside R_t. Its ends sit only coil_ld's DC drop apart, so the bias, the supply current and the input match stay as they are, while the branch takes 0.3 to 0.65 mA of the cascode's current past coil_ld (the operating point of the model_low_gain bench).

The modes bench (benches/modes.sp) ramps the supply with EN high, takes EN low at 5 us and high again at 15 us, and raises LOWGAIN at 25 us. EN and LOWGAIN come from sources with 100 ps edges through 1 kohm, and IBIAS switches with EN from a supply of its own, so the currents below are those of VDD and VDDO alone. The off current is averaged from 9 to 10 us after EN falls, while it is still falling toward the devices' DC leakage. Wake-up runs from EN rising at the pin until the supply current stays within 1 % and V(GATE) and V(VB6) stay within 2 mV of their values 9 to 10 us later. Turn-off runs from EN falling until the supply current stays below 1 % of its on value.

$modes_table

The wake-up row stands for the gain as well. A -40 dBm tone at 2.44 GHz is applied to RFIN while EN is low, and the output tone's amplitude is taken in 25 ns windows after EN rises (benches/wake_envelope.sp).

$envelope_table

The low-gain figures come from the sparam and noise benches with LOWGAIN held high through 1 kohm. The gain step is taken within one run of the sparam bench, which repeats its 2.44 GHz point with LOWGAIN high.

$low_gain_table

In low gain the follower's intercept, referred to the source, rises by about the gain step, so the input stage sets the amplifier's intercept. The model counts the low-gain switch as a third stage, a PMOS in triode with the tank's swing across it, and cascades the three. It runs in a bench of its own (model_low_gain), which also runs the transistors in low gain: an AC run and a two-tone transient at -30 and -25 dBm per tone. SFDR is taken in 20 MHz from the model's IIP3 and its worst NF in the band.

$low_gain_intercept_table

## Operating range

| Quantity | Range |
|---|---|
| Frequency | 2.40 to 2.48 GHz |
| Supply VDD and VDDO | $vdd_range V |
| Temperature | $temp_range C |
| Source and load | 50 ohm |

Every bench places a bond wire between the board and each pin (benches/board.spice), at its upper bound below unless a row sets it shorter, with both RF ports referred to the board ground. Any wire from stiff to its bound, in any combination, is within the range.

$wire_table

$single_wire

## Maximum input

The largest input power is the available power of one 2.44 GHz tone at which the first terminal pair of any MOS or MIM capacitor in the core reaches its limit. The transient runs each level until the bias has settled and takes the peaks over its last 50 ns, and the limit is interpolated between levels (benches/max_input.sp). With EN low, IBIAS is off. The limits are these.

| Device | Terminal pair | Limit | Source |
|---|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | gate-source, gate-drain, gate-bulk | 1.6 V | SG13G2 process specification, sections 2.1 and 2.2 (1.65 V at 125 C), and the model cards' 1.6 V, the lower applied |
| sg13_lv_nmos, sg13_lv_pmos | drain-source | 1.5 V | the kit's low-voltage MOS model parameters, "Maximum drain-source voltage" |
| sg13_lv_nmos, sg13_lv_pmos | drain-bulk and source-bulk, reverse | 1.5 V | no operating figure in the kit's documents (section 2.1 gives only an STI-bounded junction's 12 V breakdown), so the drain-source figure is applied |
| sg13_lv_nmos, sg13_lv_pmos | drain-bulk and source-bulk, forward | 0.4 V | no figure in the kit's documents; below the kit's junction model's turn-on at 27 C and -40 C (1 mA/cm^2 at 0.455 V NMOS and 0.400 V PMOS at 27 C) |
| cap_cmim | across the plates | 15 V | SG13G2 process specification, section 2.12 (BVMIM, a breakdown) |

$max_input_table

$max_input_text In high gain the tank swings above VDD, and the cascode M2's drain junction (TANK against VSS) reaches its reverse limit first. The forward limit of 0.4 V holds at 27 C and -40 C, the corners run; at 85 C the junction model turns on at 1 mA/cm^2 from 0.29 V (NMOS) and 0.13 V (PMOS), and no hot corner was run.

## Corners

$corner_table

## Results against the specification

The limits are the rows of $configs. Worst is the corner (or mismatch sample) where the row comes closest to its limit. Stretch rows are goals and gate nothing.

$row_table

## Figures at every corner

Every figure that a bench prints in its nominal run is listed here, at every corner. The runs with one VSS wire and the mismatch samples appear only in the rows above. A figure without a unit is a ratio.

$figure_tables

## Transistor two-tone

$two_tone_table

## Gain and noise against temperature

![S21 and NF against temperature](temperature.png)

$temperature_text

$temperature_table

## Plots

Each plot names the run that made it. Curves are drawn at every corner, and the band (2.40 to 2.48 GHz) is shaded.

![S21 against frequency](datasheet_s21.png)

S21 from 0.1 to 10 GHz in both modes, high gain solid and low gain dashed ($sparam_source, `$run`).

![S11 against frequency](datasheet_s11.png)

S11 from 0.1 to 10 GHz ($sparam_source, `$run`).

![S22 against frequency](datasheet_s22.png)

S22 from 0.1 to 10 GHz ($sparam_source, `$run`).

![NF against frequency](datasheet_nf.png)

NF from 1 to 4 GHz against a 50 ohm source at 290 K, whatever the corner's temperature ($noise_source, `$run`). The load's noise is left out, because it belongs to the next stage.

![K and mu against frequency](datasheet_stability.png)

Rollett K and mu from 0.1 to 10 GHz with the bond wires above ($sparam_source, `$run`). The amplifier is unconditionally stable where both stay above 1.

![Two-tone sweep](sweeps_two_tone.png)

Fundamental and IM3 output power per tone against input power per tone at tt: the lines are the model (model runs of `$run`, `make sweeps`), the points the transistor two-tone (`make two-tone`).

![SFDR against bandwidth](sweeps_sfdr.png)

SFDR of the model against channel bandwidth from 1 to 80 MHz at every corner, from its IIP3 and its worst NF in the band (model runs of `$run`, `make sweeps`).

![Coil L and Q](datasheet_coils.png)

L and Q of the three coils with their leads, at each corner's TopMetal2 sheet resistance, substrate resistivity and temperature (coil calculator on coils/coils.toml, `$command`). Corners with the same coil parameters share a curve.

## Layout

![The drawn core](lna_core_layout.png)

The drawn core, $core_size (`make picture`), as it sits in the macro above.
"""


class Refused(Exception):
    pass


class Inputs:
    """Collects every missing or unreadable input before giving up."""

    def __init__(self, root):
        self.root = root
        self.problems = []

    def refuse(self, path, reason):
        self.problems.append(f"{path}: {reason}")

    def check(self):
        if self.problems:
            raise Refused("\n".join(self.problems))

    def path(self, relative):
        return self.root / relative

    def text(self, relative, run):
        try:
            return self.path(relative).read_text()
        except FileNotFoundError:
            self.refuse(relative, f"missing ({run})")
        except (OSError, UnicodeDecodeError) as error:
            self.refuse(relative, f"unreadable ({error})")
        return None


# Configuration

def load_config(inputs, relative, run="the configuration", seen=()):
    if relative in seen:
        inputs.refuse(relative, "includes itself")
        return None
    text = inputs.text(relative, run)
    if text is None:
        return None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        inputs.refuse(relative, f"unreadable ({error})")
        return None

    merged = {}
    include = data.pop("include", None)
    if include:
        merged = load_config(inputs, include, run, seen + (relative,))
        if merged is None:
            return None
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    merged.setdefault("_files", [])
    merged["_files"] = merged["_files"] + [relative]
    return merged


def cells_used(inputs, deck, cell_names):
    """Configured cells that a deck instantiates, through its included subcircuits."""
    definitions, top, pending = {}, [], [deck]
    read = set()
    while pending:
        relative = pending.pop()
        if relative in read:
            continue
        read.add(relative)
        text = inputs.text(relative, "a bench deck or the netlist it includes")
        if text is None:
            return None
        current = None
        # Skip the deck's title line, which may be any text
        for index, line in enumerate(circuit.logical_lines(text, lower=False)):
            if index == 0 and relative == deck:
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                pending.append(words[1].strip("\"'").replace("$ROOT/", ""))
            elif keyword == ".subckt":
                current = words[1].lower()
                definitions[current] = []
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                if names:
                    (definitions[current] if current else top).append(names[-1].lower())

    used, stack = set(), list(top)
    while stack:
        name = stack.pop()
        if name in cell_names:
            used.add(name)
        elif name in definitions:
            stack.extend(definitions.pop(name))
    return used


def source_of(config, bench, inputs, transistors=False):
    """Where a bench's figures come from. The model bench's own figures come
    from the model; with transistors=True, the source of its transistor runs."""
    if bench["name"] in MODEL_BENCHES and not transistors:
        return "model"
    cells = {cell["name"].lower(): cell for cell in config.get("cell", [])}
    if "deck" in bench:
        used = cells_used(inputs, bench["deck"], set(cells))
        if used is None:
            return None
    else:
        # A command bench of this project builds the whole amplifier on its
        # cell, with the coils and the VSS return as the calculator's models
        used = {bench.get("cell", "").lower()} & set(cells)
        if used:
            used |= {name for name, cell in cells.items() if "layout" not in cell}
    extracted = sorted(name for name in used if "layout" in cells[name])
    modelled = [name for name in used if "layout" not in cells[name]]
    if not extracted:
        return "schematic"
    words = "extracted core" if extracted == ["lna_core"] else "extracted " + ", ".join(extracted)
    return words + (", coil models" if modelled else "")


# Logs and values

def read_outside_run(inputs, config_path, command, name, places, log, needed, texts=None):
    """Source and figures by corner of a bench that a make target runs outside the sign-off.

    needed maps each run folder's suffix to the figures that it must print, or
    is a list for a corner's own folder. texts, where given, collects each log.
    """
    source = None
    config = load_config(inputs, config_path, command)
    if config is not None:
        bench = {bench["name"]: bench for bench in config.get("bench", [])}.get(name)
        if bench is None:
            inputs.refuse(config_path, f"has no bench {name}")
        else:
            source = source_of(config, bench, inputs)
    if not isinstance(needed, dict):
        needed = {"": needed}
    found = {}
    for corner in places:
        for suffix, names in needed.items():
            relative = f"build/signoff/{Path(config_path).stem}.sim.{name}/spec/{name}/{corner}{suffix}/{log}"
            figures = read_figures(inputs, relative, command)
            if figures is None:
                continue
            for figure in names:
                if figure not in figures:
                    inputs.refuse(relative, f"prints no {figure} ({command})")
            found.setdefault(corner, {}).update(figures)
            if texts is not None:
                texts.setdefault(corner, []).append((relative, inputs.text(relative, command)))
    return source, found


def read_figures(inputs, relative, run):
    text = inputs.text(relative, run)
    if text is None:
        return None
    figures, clashes = runlog.figures(text)
    for name, first, second in clashes:
        inputs.refuse(relative, f"prints {name} as both {first:g} and {second:g}")
    if not figures:
        inputs.refuse(relative, f"prints no figure as name = number ({run})")
    return figures


def read_values(inputs, relative, run):
    text = inputs.text(relative, run)
    if text is None:
        return None
    rows = {}
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        inputs.refuse(relative, "has no row, where and value columns")
        return None
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            inputs.refuse(relative, f"row {line['row']} at {line['where']}: value {line['value']!r} is not a number")
            continue
        rows.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    return rows


def read_curve(inputs, relative, columns, run):
    text = inputs.text(relative, run)
    if text is None:
        return None
    lines = text.split("\n")
    header = lines[0].split()
    if header != columns:
        inputs.refuse(relative, f"columns {' '.join(header) or '(none)'}, expected {' '.join(columns)}")
        return None
    try:
        data = np.loadtxt(io.StringIO("\n".join(lines[1:])), ndmin=2)
    except ValueError as error:
        inputs.refuse(relative, f"unreadable ({error})")
        return None
    if data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        inputs.refuse(relative, "holds fewer than two rows, a short row or a value that is not finite")
        return None
    return {name: data[:, index] for index, name in enumerate(columns)}


def run_folder(where):
    return where.replace(" ", "_").replace("=", "_")


def close(first, second):
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second)) + 1e-12


# Layout, netlist and board

def evaluate(node, names):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in names:
        return names[node.id]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -evaluate(node.operand, names)
    if isinstance(node, ast.BinOp):
        left, right = evaluate(node.left, names), evaluate(node.right, names)
        operations = {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}
        if type(node.op) in operations:
            return operations[type(node.op)]
        if isinstance(node.op, ast.Div):
            return left / right
    raise ValueError(ast.unparse(node))


def read_pins(inputs, relative, ports):
    text = inputs.text(relative, "the core's layout script")
    if text is None:
        return None, None
    try:
        module = ast.parse(text)
    except SyntaxError as error:
        inputs.refuse(relative, f"unreadable ({error})")
        return None, None

    # Take the outline from the constant assignments
    names = {}
    for node in module.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1:
            target, value = node.targets[0], node.value
            pairs = []
            if isinstance(target, ast.Tuple) and isinstance(value, ast.Tuple):
                pairs = zip(target.elts, value.elts)
            elif isinstance(target, ast.Name):
                pairs = [(target, value)]
            for name, expression in pairs:
                if isinstance(name, ast.Name):
                    try:
                        names[name.id] = evaluate(expression, names)
                    except (ValueError, ZeroDivisionError):
                        pass
    if not {"LEFT", "WIDTH", "HEIGHT"} <= set(names):
        inputs.refuse(relative, "LEFT, WIDTH and HEIGHT of the core are not plain numbers")
        return None, None
    left, right, bottom, top = names["LEFT"], names["WIDTH"], 0.0, names["HEIGHT"]

    # Place each label on its edge
    pins = []
    for node in module.body:
        if not (isinstance(node, ast.Expr) and isinstance(node.value, ast.Call)
                and isinstance(node.value.func, ast.Name) and node.value.func.id == "label"):
            continue
        arguments = node.value.args
        try:
            metal, pin = arguments[0].value, arguments[5].value
            x1, y1, x2, y2 = (evaluate(argument, names) for argument in arguments[1:5])
        except (IndexError, AttributeError, ValueError):
            inputs.refuse(relative, f"label at line {node.lineno} is not plain numbers and names")
            continue
        if math.isclose(x1, left):
            edge, low, high, start = "left", y1, y2, bottom
        elif math.isclose(x2, right):
            edge, low, high, start = "right", y1, y2, bottom
        elif math.isclose(y1, bottom):
            edge, low, high, start = "bottom", x1, x2, left
        elif math.isclose(y2, top):
            edge, low, high, start = "top", x1, x2, left
        else:
            inputs.refuse(relative, f"label {pin} at line {node.lineno} is on no edge of the core")
            continue
        pins.append({"pin": pin, "metal": metal, "edge": edge, "centre": (low + high) / 2 - start,
                     "width": high - low})

    missing = sorted(set(ports) - {pin["pin"] for pin in pins})
    if missing:
        inputs.refuse(relative, f"no label for the port {', '.join(missing)} of lna_core")
    pins.sort(key=lambda pin: (EDGES.index(pin["edge"]), pin["centre"]))
    # A band of the core may rise above the pins' top edge (TOP in the layout script)
    return pins, (right - left, max(top, names.get("TOP", top)) - bottom)


def read_macro(inputs, relative, run):
    """Size of the drawn macro in um and its labelled ports: [{port, layer, x, y, size}]."""
    if not inputs.path(relative).is_file():
        inputs.refuse(relative, f"missing ({run})")
        return None, []
    sys.path.insert(0, str(ROOT / "layout"))
    import klayout.db as db
    from layers import GDS, PIN

    layout = db.Layout()
    try:
        layout.read(str(inputs.path(relative)))
    except RuntimeError as error:
        inputs.refuse(relative, f"unreadable ({error})")
        return None, []
    top = layout.cell(MACRO)
    if top is None:
        inputs.refuse(relative, f"holds no cell {MACRO} ({run})")
        return None, []
    box = top.dbbox()
    ports = []
    for metal, (number, _) in GDS.items():
        index = layout.find_layer(db.LayerInfo(number, PIN))
        if index is None:
            continue
        shapes = list(top.shapes(index).each())
        boxes = [shape.dbbox() for shape in shapes if shape.is_box() or shape.is_polygon()]
        for shape in shapes:
            if not shape.is_text() or shape.dtext.string not in MACRO_PORTS:
                continue
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            holding = [found for found in boxes if found.contains(point)]
            if len(holding) != 1:
                inputs.refuse(relative, f"port {shape.dtext.string} lies on {len(holding)} pin boxes of {metal}")
                continue
            held = holding[0]
            ports.append({"port": shape.dtext.string, "layer": metal, "x": point.x - box.left,
                          "y": point.y - box.bottom, "size": (held.width(), held.height())})
    found = [port["port"] for port in ports]
    for name in MACRO_PORTS:
        if found.count(name) != 1:
            inputs.refuse(relative, f"labels port {name} {found.count(name)} times, not once ({run})")
    order = {name: index for index, name in enumerate(MACRO_PORTS)}
    ports.sort(key=lambda port: order[port["port"]])
    return (box.width(), box.height()), ports


def read_ports(inputs, relative, cell):
    text = inputs.text(relative, "the top-level netlist")
    if text is None:
        return None
    for line in circuit.logical_lines(text, lower=False):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            return words[2:]
    inputs.refuse(relative, f"defines no subcircuit {cell}")
    return None


def read_wires(inputs, relative):
    """Each port of the board's bond wires that a series R and L reach: (port, L, R)."""
    text = inputs.text(relative, "the bench board")
    if text is None:
        return None
    subcircuits, params = {}, {}
    try:
        circuit.read(text, subcircuits, params)
        if "wires" not in subcircuits:
            inputs.refuse(relative, "defines no subcircuit wires")
            return None
        ports, body = subcircuits["wires"]
        elements = circuit.flatten(body, subcircuits, params, mapping={port: port for port in ports})
    except circuit.NetlistError as error:
        inputs.refuse(relative, f"unreadable element value ({error})")
        return None

    wires = []
    for port in ports:
        resistors = [element for element in elements if element.kind == "r" and port in element.nodes]
        if not resistors:
            continue
        resistor = resistors[0]
        middle = resistor.nodes[1] if resistor.nodes[0] == port else resistor.nodes[0]
        inductors = [element for element in elements if element.kind == "l" and middle in element.nodes]
        if not inductors:
            inputs.refuse(relative, f"the wire of {port.upper()} has no inductor")
            continue
        wires.append((port.upper(), inductors[0].value, resistor.value))
    if not wires:
        inputs.refuse(relative, "holds no bond wire (series L and R to a port of wires)")
    return wires


def read_ramp(inputs, relative):
    text = inputs.text(relative, "the supply bench")
    if text is None:
        return None
    ramp = re.search(r"^vsupply\s+\S+\s+\S+\s+pwl\(\s*0\s+0\s+(\S+)\s+\{vdd\}\s*\)", text, re.MULTILINE | re.IGNORECASE)
    window = re.search(r"meas\s+tran\s+idd\s+avg\s+\S+\s+from=(\S+)\s+to=(\S+)", text, re.IGNORECASE)
    if not ramp or not window:
        inputs.refuse(relative, "no supply ramp pwl(0 0 T {vdd}) or no averaged idd window")
        return None
    return ramp.group(1), window.group(1), window.group(2)


def check_png(inputs, relative, run):
    try:
        with open(inputs.path(relative), "rb") as handle:
            if handle.read(8) != b"\x89PNG\r\n\x1a\n":
                inputs.refuse(relative, f"not a PNG picture ({run})")
    except FileNotFoundError:
        inputs.refuse(relative, f"missing ({run})")
    except OSError as error:
        inputs.refuse(relative, f"unreadable ({error})")


def read_temperature(inputs, relative, run):
    """S21 and NF at 2.44 GHz by temperature and supply, from the CSV of make temperature."""
    text = inputs.text(relative, run)
    if text is None:
        return None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        inputs.refuse(relative, f"does not begin with a comment that names its run ({run})")
        return None
    reader = csv.DictReader(line for line in lines if line.strip() and not line.startswith("#"))
    if reader.fieldnames != TEMPERATURE_COLUMNS:
        inputs.refuse(relative, f"columns {', '.join(reader.fieldnames or ['(none)'])}, "
                                f"expected {', '.join(TEMPERATURE_COLUMNS)}")
        return None
    points = {}
    for line in reader:
        try:
            temperature, supply, gain, noise = (float(line[name]) for name in TEMPERATURE_COLUMNS)
        except (TypeError, ValueError):
            inputs.refuse(relative, f"holds a value that is not a number: {','.join(map(str, line.values()))}")
            continue
        if not all(map(math.isfinite, (temperature, supply, gain, noise))):
            inputs.refuse(relative, f"holds a value that is not finite at {temperature:g} C and {supply:g} V")
            continue
        points[(temperature, supply)] = (gain, noise)
    temperatures = sorted({temperature for temperature, _ in points})
    supplies = sorted({supply for _, supply in points})
    for temperature in temperatures:
        for supply in supplies:
            if (temperature, supply) not in points:
                inputs.refuse(relative, f"holds no point at {temperature:g} C and {supply:g} V ({run})")
    if not points:
        inputs.refuse(relative, f"holds no point ({run})")
    return points


def check_fresh(inputs, relative, run):
    target = inputs.path(relative)
    if not target.exists():
        return
    built = target.stat().st_mtime
    for pattern in DESIGN_INPUTS:
        for source in sorted(inputs.root.glob(pattern)):
            if source.stat().st_mtime > built:
                inputs.refuse(relative, f"older than {source.relative_to(inputs.root)}, rerun {run}")
                return


# Formatting

def pin_use(pin):
    return PINS.get(f"{pin['pin']} {pin['edge']}", PINS.get(pin["pin"]))


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if 100 <= abs(value) < 1e5:
        return f"{value:.1f}"
    return f"{value:#.4g}"


def unit_of(name, units):
    if name in units:
        return units[name]
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    for prefix, unit in PREFIX_UNITS:
        if name.startswith(prefix):
            return unit
    return ""


def words(items):
    """Items joined as in a sentence: a, b and c."""
    return ", ".join(items[:-1]) + " and " * (len(items) > 1) + items[-1]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# Plots

def new_plot(rows=1, columns=1, share=False):
    figure, axes = plt.subplots(rows, columns, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharex=share, squeeze=False)
    return figure, axes


def colour(index):
    return CORNER_COLOURS[index % len(CORNER_COLOURS)]


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", zorder=0)


def finish(figure):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI)
    plt.close(figure)
    return buffer.getvalue()


def plot_sparameter(curves, corners, column, title, run, low_gain=None):
    figure, axes = new_plot()
    axis = axes[0][0]
    shade_band(axis)
    for index, corner in enumerate(corners):
        data = curves[corner]
        axis.semilogx(data["frequency"] / 1e9, data[column], color=colour(index), lw=1, label=corner)
        if low_gain is not None:
            data = low_gain[corner]
            axis.semilogx(data["frequency"] / 1e9, data[column], color=colour(index), lw=1, ls="--")
    if low_gain is not None:
        axis.plot([], [], color="0.4", lw=1, label="high gain")
        axis.plot([], [], color="0.4", lw=1, ls="--", label="low gain")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(f"{title} (dB)")
    axis.set_title(f"{title}, {run}", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    return finish(figure)


def plot_noise(curves, corners, limit, run):
    figure, axes = new_plot()
    axis = axes[0][0]
    shade_band(axis)
    for index, corner in enumerate(corners):
        data = curves[corner]
        axis.plot(data["frequency"] / 1e9, data["nf"], color=colour(index), lw=1, label=corner)
    if limit is not None:
        axis.axhline(limit, color="0.4", ls="--", lw=0.8, label=f"limit in band, {limit:g} dB")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title(f"NF, 290 K source, {run}", fontsize=9)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    return finish(figure)


def plot_stability(curves, corners, run):
    figure, axes = new_plot(2, 1, share=True)
    for row, (column, title) in enumerate((("k", "Rollett K"), ("mu", "mu"))):
        axis = axes[row][0]
        shade_band(axis)
        for index, corner in enumerate(corners):
            data = curves[corner]
            axis.loglog(data["frequency"] / 1e9, data[column], color=colour(index), lw=1, label=corner)
        axis.axhline(1, color="0.4", ls="--", lw=0.8)
        axis.set_ylabel(title)
        axis.grid(True, which="major", lw=0.3)
    axes[0][0].set_title(f"Stability, {run}", fontsize=9)
    axes[0][0].legend(fontsize=6, ncol=2, loc="upper right")
    axes[1][0].set_xlabel("Frequency (GHz)")
    return finish(figure)


def plot_coils(coils, groups):
    figure, axes = new_plot(2, len(coils), share=True)
    for column, coil in enumerate(coils):
        for index, (label, (tm2_rsheet, sub_rho, temperature)) in enumerate(groups):
            inductance = coil.inductance(COIL_FREQUENCIES, tm2_rsheet, sub_rho, temperature) * 1e9
            quality = coil.quality_factor(COIL_FREQUENCIES, tm2_rsheet, sub_rho, temperature)
            style = {"color": colour(index), "ls": GROUP_STYLES[index % len(GROUP_STYLES)], "lw": 1, "label": label}
            axes[0][column].semilogx(COIL_FREQUENCIES / 1e9, inductance, **style)
            axes[1][column].semilogx(COIL_FREQUENCIES / 1e9, quality, **style)
        axes[0][column].set_title(coil.geometry.name, fontsize=9)
        axes[1][column].set_xlabel("Frequency (GHz)", fontsize=8)
        for row in (0, 1):
            shade_band(axes[row][column])
            axes[row][column].grid(True, which="major", lw=0.3)
            axes[row][column].tick_params(labelsize=7)
    figure.suptitle("Coils, calculator on coils/coils.toml", fontsize=9)
    axes[0][0].set_ylabel("L (nH)", fontsize=8)
    axes[1][0].set_ylabel("Q", fontsize=8)
    axes[1][0].legend(fontsize=5)
    return finish(figure)


# Gather every input, then write

def gather(root):
    inputs = Inputs(root)
    config = load_config(inputs, CONFIG)
    inputs.check()
    run = f"signoff run {CONFIG}"
    spec = f"build/signoff/{Path(CONFIG).stem}/spec"

    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = config.get("spec", [])
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    if not corners:
        inputs.refuse(CONFIG, "lists no corner")
    for needed in ("sparam", "noise", "supply", MODES_BENCH, *MODEL_BENCHES):
        if needed not in benches:
            model = " (the Python model's command bench)" if needed in MODEL_BENCHES else ""
            inputs.refuse(CONFIG, f"has no bench {needed}{model}")
    if "lna_core" not in cells:
        inputs.refuse(CONFIG, "has no cell lna_core")

    # Figures and curves of every bench at every corner
    sources, figures, curves = {}, {}, {}
    for name, bench in benches.items():
        sources[name] = source_of(config, bench, inputs)
        log = "run.log" if "deck" in bench else "command.log"
        figures[name] = {}
        for corner in corners:
            found = read_figures(inputs, f"{spec}/{name}/{corner}/{log}", run)
            if found is not None:
                figures[name][corner] = found
        if name in CURVES:
            file, columns = CURVES[name]
            curves[name] = {}
            for corner in corners:
                curve = read_curve(inputs, f"{spec}/{name}/{corner}/{file}", columns, run)
                if curve is not None:
                    curves[name][corner] = curve

    # Refuse a figure that some corner leaves out
    for name in benches:
        if not figures[name]:
            continue
        everywhere = set.intersection(*(set(found) for found in figures[name].values()))
        for corner, found in figures[name].items():
            for figure in sorted(set(found) - everywhere):
                inputs.refuse(f"{spec}/{name}/{corner}", f"prints {figure}, which another corner does not")
        if len(figures[name]) == len(corners):
            for figure in NEEDED.get(name, []):
                if figure not in everywhere:
                    inputs.refuse(f"{spec}/{name}", f"prints no {figure} ({run})")

    # Hold values.csv to the logs, so that both come from one run
    values = read_values(inputs, f"{spec}/values.csv", run) or {}
    check_fresh(inputs, f"{spec}/values.csv", run)
    judged = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench not in benches:
            if bench not in MODEL_BENCHES:
                inputs.refuse(CONFIG, f"row {row['name']} names the bench {bench}, which is not configured")
            continue
        found = values.get(row["name"])
        if not found:
            inputs.refuse(f"{spec}/values.csv", f"holds no value of the row {row['name']} ({run})")
            continue
        log = "run.log" if "deck" in benches[bench] else "command.log"
        judged[row["name"]] = {}
        for where, numbers in found.items():
            relative = f"{spec}/{bench}/{run_folder(where)}/{log}"
            printed = read_figures(inputs, relative, run)
            if printed is None:
                continue
            if figure not in printed:
                inputs.refuse(relative, f"prints no {figure} for the row {row['name']}")
            elif not any(close(printed[figure], value) for value in numbers):
                inputs.refuse(f"{spec}/values.csv", f"row {row['name']} at {where} differs from {figure} = "
                              f"{printed[figure]:g} in {relative}, so the two come from different runs")
            else:
                judged[row["name"]][where] = printed[figure]

    # Read the low-gain curves from the folders of the sparam row that runs at LOWGAIN high alone
    low_gain = next((row for row in rows if row.get("at") == LOW_GAIN and row["figure"].startswith("sparam.")), None)
    curves["sparam_low_gain"] = {}
    if low_gain is None:
        inputs.refuse(CONFIG, "has no sparam row at lowgain = 1 alone, whose runs give the low-gain curves")
    else:
        file, columns = CURVES["sparam"]
        for where in judged.get(low_gain["name"], {}):
            curve = read_curve(inputs, f"{spec}/sparam/{run_folder(where)}/{file}", columns, run)
            if curve is not None:
                curves["sparam_low_gain"][where.split()[0]] = curve
        for corner in sorted(set(corners) - set(curves["sparam_low_gain"])):
            inputs.refuse(f"{spec}/sparam", f"holds no low-gain curves at {corner} ({run})")

    # Read the verdict
    verdict = None
    report = f"build/signoff/{Path(CONFIG).stem}/report.json"
    text = inputs.text(report, run)
    if text is not None:
        try:
            verdict = json.loads(text)["verdict"]
        except (ValueError, KeyError, TypeError):
            inputs.refuse(report, "holds no verdict")

    # Read the transistor two-tone and the large-signal runs
    two_tone_source, found = read_outside_run(inputs, TWO_TONE_CONFIG, "make two-tone", TWO_TONE_BENCH, ("tt",),
                                              "command.log", NEEDED[TWO_TONE_BENCH])
    two_tone = found.get("tt")
    large_signal, large_signal_sources, max_input_logs = {}, {}, {}
    for name, (places, log, needed) in LARGE_SIGNAL.items():
        large_signal_sources[name], large_signal[name] = read_outside_run(
            inputs, LARGE_SIGNAL_CONFIG, LARGE_SIGNAL_COMMAND, name, places, log, needed,
            max_input_logs if name == "max_input" else None)
    max_input_set_by = {}
    for corner, logs in max_input_logs.items():
        for relative, text in logs:
            lines = MAX_INPUT_SET_BY.findall(text or "")
            if len(lines) != 1:
                inputs.refuse(relative, f"names no single device and pair that sets the maximum ({LARGE_SIGNAL_COMMAND})")
                continue
            mode, device, pair = lines[0]
            max_input_set_by[(corner, mode)] = f"{device} {pair}"

    # Check the pictures that are only embedded
    for picture, command in SWEEP_PLOTS.items():
        check_png(inputs, picture, command)
    check_png(inputs, *LAYOUT_PICTURE)
    check_png(inputs, *MACRO_PICTURE)
    macro_size, macro_ports = read_macro(inputs, *MACRO_GDS)

    # Read the sweep over temperature and supply
    temperature = read_temperature(inputs, *TEMPERATURE_CSV)
    check_fresh(inputs, *TEMPERATURE_CSV)
    check_png(inputs, *TEMPERATURE_PICTURE)

    # Group the corners by their coil parameters
    try:
        geometries = load(str(root / "coils/coils.toml"))
    except GeometryError as error:
        for message in error.messages:
            inputs.refuse("coils/coils.toml", message)
        geometries = []
    pairs = []
    if geometries and all(geometry.centre is not None for geometry in geometries):
        pairs = coupling.pairs([Coil(geometry) for geometry in geometries])
    elif geometries:
        inputs.refuse("coils/coils.toml", "does not place every coil in the macro, so no coupling is known")
    groups = {}
    for corner in config.get("corner", []):
        params = corner.get("params", {})
        if not {"tm2_rsheet", "sub_rho"} <= set(params) or "temp" not in corner:
            inputs.refuse(CONFIG, f"corner {corner['name']} lacks tm2_rsheet, sub_rho or temp")
            continue
        key = (params["tm2_rsheet"], params["sub_rho"], corner["temp"])
        groups.setdefault(key, []).append(corner["name"])

    # Read the ports, pins, bond wires and supply ramp
    ports = read_ports(inputs, "netlist/lna.spice", "lna")
    core_ports = cells["lna_core"].get("ports", "").split() if "lna_core" in cells else []
    pins, size = read_pins(inputs, "layout/lna_core.py", core_ports)
    wires = read_wires(inputs, "benches/board.spice")
    ramp = read_ramp(inputs, benches["supply"]["deck"]) if "deck" in benches.get("supply", {}) else None
    for port in ports or []:
        if port not in PORTS:
            inputs.refuse("netlist/lna.spice", f"port {port} has no description in scripts/datasheet.py")
    for pin in pins or []:
        if pin_use(pin) is None:
            inputs.refuse("layout/lna_core.py", f"pin {pin['pin']} has no description in scripts/datasheet.py")
    if not any(row["figure"] == "supply.ibias_compliance_v" and "min" in row for row in rows):
        inputs.refuse(CONFIG, "has no row with a lower bound on supply.ibias_compliance_v")
    inputs.check()

    return {
        "config": config, "run": run, "corners": corners, "benches": benches, "rows": rows,
        "sources": sources, "figures": figures, "curves": curves, "judged": judged, "verdict": verdict,
        "transistor_sources": {name: source_of(config, benches[name], inputs, transistors=True)
                               for name in MODEL_BENCHES if name in benches},
        "two_tone": two_tone, "two_tone_source": two_tone_source, "geometries": geometries,
        "large_signal": large_signal, "large_signal_sources": large_signal_sources,
        "max_input_set_by": max_input_set_by,
        "groups": [(", ".join(names), key) for key, names in groups.items()], "ports": ports, "pins": pins,
        "size": size, "wires": wires, "ramp": ramp, "macro_size": macro_size, "macro_ports": macro_ports,
        "pairs": pairs, "temperature": temperature,
    }


def row_corners(judged, corners):
    """Values of a row by corner; samples and conditions fold into their corner."""
    by_corner = {}
    for where, value in judged.items():
        by_corner.setdefault(where.split()[0], {})[where] = value
    return {corner: by_corner[corner] for corner in corners if corner in by_corner}


def render(data):
    config, run, corners = data["config"], data["run"], data["corners"]
    rows, judged, sources, figures = data["rows"], data["judged"], data["sources"], data["figures"]
    units = {row["figure"]: row.get("unit", "") for row in rows}
    corner_conditions = {corner["name"]: corner for corner in config["corner"]}

    # Ports and pins
    port_table = table(["Port", "Use"], [[port, PORTS[port]] for port in data["ports"]])
    pin_table = table(["Pin", "Edge", "Position (um)", "Width (um)", "Layer", "Use"],
                      [[pin["pin"], pin["edge"], f"{pin['centre']:.1f}", f"{pin['width']:.1f}", pin["metal"],
                        pin_use(pin)] for pin in data["pins"]])
    core_size = f"{data['size'][0]:g} by {data['size'][1]:g} um"
    width, height = data["macro_size"]
    macro_size = f"{width:.2f} by {height:.2f} um, {width * height / 1e6:.4f} mm^2"
    macro_pin_table = table(["Port", "Layer", "x (um)", "y (um)", "Pin box, x by y (um)"],
                            [[port["port"], port["layer"], f"{port['x']:.2f}", f"{port['y']:.2f}",
                              f"{port['size'][0]:g} by {port['size'][1]:g}"] for port in data["macro_ports"]])
    coupling_table = table(["Coils", "M (pH)", "k", "Centres apart (um)"],
                           [[f"{pair.first}, {pair.second}", f"{pair.mutual * 1e12:+.1f}", f"{pair.k * 100:+.2f} %",
                             f"{pair.distance:.0f}"] for pair in data["pairs"]])

    # Bias
    supply = figures["supply"]
    compliance_row = next(row for row in rows if row["figure"] == "supply.ibias_compliance_v")
    compliance = {corner: supply[corner]["ibias_compliance_v"] for corner in corners}
    compliance_corner, compliance_worst = worst(compliance, lower_is_worse=True)
    bias_rows = []
    for corner in corners:
        condition = corner_conditions[corner]
        bias_rows.append([corner, f"{condition['vdd']:g}", f"{condition['temp']:g}",
                          number(supply[corner]["idd_ma"]), number(supply[corner]["i_follower_ma"]),
                          number(supply[corner]["ibias_compliance_v"])])
    bias_table = table(["Corner", "VDD (V)", "Temperature (C)", "Supply current (mA)", "VDDO alone (mA)",
                        "VDD - V(IBIAS) (V)"], bias_rows)
    bias_table += f"\n\nThe table comes from the supply bench ({sources['supply']}, `{run}`)."
    ramp, window_start, window_stop = data["ramp"]

    # Range and wires
    vdds = [corner_conditions[corner]["vdd"] for corner in corners]
    temps = [corner_conditions[corner]["temp"] for corner in corners]
    wire_table = table(["Pin", "Bond wire inductance", "Series resistance"],
                       [[pin, f"0 to {inductance * 1e9:g} nH", f"0 to {resistance:g} ohm"]
                        for pin, inductance, resistance in data["wires"]])
    bounds = {pin.lower(): inductance for pin, inductance, _ in data["wires"]}
    single = [row for row in rows if row.get("at", {}).get("vss_inductance", 0) > bounds.get("vss", 0)]
    single_wire = " ".join(
        f"The row {row['name']} also judges the amplifier with one {row['at']['vss_inductance'] * 1e9:g} nH, "
        f"{row['at'].get('vss_resistance', 0):g} ohm wire on VSS, on top of the carried pad and lead "
        f"({row['figure']} {limit_text(row)})." for row in single)

    # Rows that set some wires shorter than their bounds, grouped by those wires
    shorter = {}
    for row in rows:
        at = row.get("at", {})
        pins = tuple(pin for pin in bounds if at.get(f"{pin}_inductance", bounds[pin]) < bounds[pin])
        if pins:
            shorter.setdefault(pins, []).append(row)
    for pins, group in shorter.items():
        at = group[0]["at"]
        names = words([row["name"] for row in group])
        wires = words([pin.upper() for pin in pins])
        single_wire += (f" The rows {names} hold their figures with {wires} at {at[pins[0] + '_inductance'] * 1e12:g} pH "
                        f"and {at.get(pins[0] + '_resistance', 0) * 1e3:g} mohm, and every other wire at its bound.")

    # Corners
    corner_rows = []
    for corner in corners:
        condition = corner_conditions[corner]
        params = condition.get("params", {})
        corner_rows.append([corner, condition["process"], f"{condition['vdd']:g}", f"{condition['temp']:g}",
                            condition.get("res", "typical"), condition.get("cap", "typical"),
                            f"{params.get('tm2_rsheet', ''):g}", f"{params.get('sub_rho', ''):g}"])
    corner_table = table(["Corner", "Transistors", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors",
                          "TopMetal2 sheet (ohm/sq)", "Substrate (ohm m)"], corner_rows)

    # Rows
    row_lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        by_corner = row_corners(judged[row["name"]], corners)
        cells = []
        for corner in corners:
            found = by_corner.get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(number(next(iter(found.values()))))
            else:
                cells.append(f"{number(min(found.values()))} to {number(max(found.values()))}")
        flat = judged[row["name"]]
        if "min" in row and "max" in row:
            middle = (row["min"] + row["max"]) / 2
            where, _ = worst({key: abs(value - middle) for key, value in flat.items()}, lower_is_worse=False)
        else:
            where, _ = worst(flat, lower_is_worse="min" in row)
        applies = []
        if row.get("at"):
            applies.append(", ".join(f"{key}={value:g}" for key, value in row["at"].items()))
        if row.get("samples"):
            applies.append(f"{row['samples']} samples")
        about = row.get("about", row["name"]) + (f" ({'; '.join(applies)})" if applies else "")
        place = " ".join(word for word in where.split() if "=" not in word)
        source = figure_source(row["figure"].split(".", 1)[1], sources[bench], data["transistor_sources"].get(bench))
        row_lines.append([about, limit_text(row), *cells, f"{number(flat[where])} at {place}", source,
                          f"`{run}`"])
    header = ["Row", "Limit", *corners, "Worst", "Source", "Run"]
    row_table = table(header, row_lines)

    # Rows of the modes, again in their own section
    modes_lines = [line for row, line in zip(rows, row_lines)
                   if row["figure"].split(".")[0] in (MODES_BENCH, OFF_BENCH)]
    low_gain_lines = [line for row, line in zip(rows, row_lines)
                      if row.get("at", {}).get("lowgain") == 1 or row["figure"] == "sparam.gain_step_db"
                      or row["figure"].startswith(f"{MODEL_LOW_GAIN_BENCH}.")]
    modes_table = table(header, modes_lines)
    low_gain_table = table(header, low_gain_lines)

    # Low-gain intercepts and dynamic range at every corner
    low_gain_model = figures[MODEL_LOW_GAIN_BENCH]
    intercept_names = ["iip3_dbm", "iip3_input_dbm", "iip3_follower_dbm", "iip3_switch_dbm", "transistor_iip3_dbm",
                       "sfdr_db"]
    described = DESCRIPTIONS[MODEL_LOW_GAIN_BENCH]
    low_gain_intercept_table = table(
        ["Figure", "Unit", *corners, "Source", "Run"],
        [[described[name], unit_of(name, {}), *(number(low_gain_model[corner][name]) for corner in corners),
          figure_source(name, sources[MODEL_LOW_GAIN_BENCH], data["transistor_sources"][MODEL_LOW_GAIN_BENCH]),
          f"`{run}`"] for name in intercept_names])

    # Figures of each bench
    parts = []
    for bench in data["benches"]:
        names = list(figures[bench][corners[0]])
        described = DESCRIPTIONS.get(bench, {})
        lines = []
        for name in names:
            unit = unit_of(f"{bench}.{name}", units) or unit_of(name, {})
            lines.append([f"{described.get(name, name)} (`{name}`)", unit,
                          *(number(figures[bench][corner][name]) for corner in corners),
                          figure_source(name, sources[bench], data["transistor_sources"].get(bench)),
                          f"`{run}`"])
        parts.append(f"### Bench {bench}\n\n" + table(["Figure", "Unit", *corners, "Source", "Run"], lines))
    figure_tables = "\n\n".join(parts)

    two_tone = data["two_tone"]
    described = DESCRIPTIONS[TWO_TONE_BENCH]
    levels = ", ".join(f"{level:g}" for level in LEVELS_DBM)
    two_tone_table = (
        f"A two-tone transient of the whole amplifier at tt, apart from the model, gives the figures below: tones at "
        f"{TONES_HZ[0] / 1e9:g} and {TONES_HZ[1] / 1e9:g} GHz from a 50 ohm source, at {levels} dBm per tone. "
        f"IIP3 is taken from {WEAK_LEVELS_DBM[0]:g} and {WEAK_LEVELS_DBM[1]:g} dBm, whose intercepts must agree "
        f"within {INTERCEPT_AGREEMENT_DB:g} dB, from the mean of the two fundamentals and the larger IM3 product. The compression point is "
        "the power per tone at which the gain of either tone, interpolated between levels, has first fallen 1 dB below "
        "its gain at the lowest level. The model's figures at the same "
        "corner stand beside them.\n\n" + table(
        ["Figure", "Unit", "tt", "Source", "Run"],
        [[f"{described.get(name, name)} (`{name}`)", unit_of(name, {}), number(value),
          figure_source(name, "model" if name.startswith("model_") else data["two_tone_source"],
                        data["two_tone_source"]),
          "`make two-tone`"] for name, value in two_tone.items()]))

    # Large-signal runs
    envelope = data["large_signal"]["wake_envelope"]
    envelope_table = table(
        ["Corner", "Output tone within 0.5 dB of its final amplitude (us)", "Wake-up row (us)",
         "Final output power (dBm)", "Source", "Run"],
        [[corner, number(found["envelope_settle_us"]), number(figures[MODES_BENCH][corner]["wake_up_us"]),
          number(found["output_power_dbm"]), data["large_signal_sources"]["wake_envelope"],
          f"`{LARGE_SIGNAL_COMMAND}`; wake-up row `{run}`"] for corner, found in envelope.items()])
    maximum = data["large_signal"]["max_input"]
    set_by = data["max_input_set_by"]
    max_input_table = table(
        ["Mode", "Corner", "Maximum input", "Device and pair that reach their limit first", "Source", "Run"],
        [[label, corner, f"{number(found[name])} dBm", set_by.get((corner, label), ""),
          data["large_signal_sources"]["max_input"], f"`{LARGE_SIGNAL_COMMAND}`"]
         for label, name in MAX_INPUT_MODES for corner, found in maximum.items()])

    least = min((found[name], label, corner) for corner, found in maximum.items()
                for label, name in MAX_INPUT_MODES)
    max_input_text = (f"Keep the input below {number(least[0])} dBm, the least of these ({least[1]} at {least[2]}), "
                      "in every mode.")

    # Gain and noise against temperature at tt
    points = data["temperature"]
    temperatures = sorted({temperature for temperature, _ in points})
    supplies = sorted({supply for _, supply in points})
    chosen = sorted({min(temperatures, key=lambda found: abs(found - wanted)) for wanted in TEMPERATURE_TABLE})
    temperature_source = sources["sparam"] if sources["sparam"] == sources["noise"] else (
        f"{sources['sparam']} and {sources['noise']}")
    temperature_command = TEMPERATURE_CSV[1]
    supply_words = words([f"{supply:g}" for supply in supplies])
    temperature_text = (
        f"`{temperature_command}` runs the sparam and noise benches at the tt process from {temperatures[0]:g} to "
        f"{temperatures[-1]:g} C, with VDD and VDDO at {supply_words} V "
        f"({temperature_source}). S21 is taken at 2.44 GHz, and NF at 2.44 GHz against a 50 ohm source at 290 K "
        "whatever the temperature. Where the plot also holds dashed curves, they are the first cut's, whose "
        "tank resistor R_t was an rppd. The table gives the figures at the ends of the range and at the point "
        "nearest 27 C.")
    temperature_table = table(
        ["Temperature (C)", "VDD (V)", "S21 at 2.44 GHz (dB)", "NF at 2.44 GHz (dB)", "Source", "Run"],
        [[f"{temperature:g}", f"{supply:g}", number(points[(temperature, supply)][0]),
          number(points[(temperature, supply)][1]), temperature_source, f"`{temperature_command}`"]
         for temperature in chosen for supply in supplies])

    fields = {
        "command": COMMAND, "run": run, "verdict_text": verdict_text(data["verdict"], run), "core_size": core_size,
        "macro_size": macro_size, "macro_pin_table": macro_pin_table, "coupling_table": coupling_table,
        "port_table": port_table, "pin_table": pin_table,
        "compliance_limit": f"{compliance_row['min']:g}", "compliance_worst": number(compliance_worst),
        "compliance_corner": compliance_corner, "bias_table": bias_table,
        "ramp": spice_time(ramp), "window_start": spice_time(window_start), "window_stop": spice_time(window_stop),
        "vdd_range": f"{min(vdds):g} to {max(vdds):g}", "temp_range": f"{min(temps):g} to {max(temps):g}",
        "wire_table": wire_table, "single_wire": single_wire, "corner_table": corner_table,
        "configs": " and ".join(config["_files"]), "row_table": row_table, "figure_tables": figure_tables,
        "two_tone_table": two_tone_table, "sparam_source": sources["sparam"], "noise_source": sources["noise"],
        "modes_table": modes_table, "low_gain_table": low_gain_table,
        "low_gain_intercept_table": low_gain_intercept_table,
        "envelope_table": envelope_table, "max_input_table": max_input_table, "max_input_text": max_input_text,
        "temperature_text": temperature_text, "temperature_table": temperature_table,
    }
    return string.Template(TEMPLATE).substitute(fields)


def figure_source(name, source, transistor_source):
    """A figure's source: the model's comparisons name both sides, and the
    model bench's transistor figures name its transistor runs."""
    if transistor_source is None:
        return source
    if name.endswith("_error_db"):
        return f"model against {transistor_source}"
    if name.startswith("transistor_"):
        return transistor_source
    return source


def verdict_text(verdict, run):
    if verdict == "PASS":
        return f"`{run}` ends with SIGNOFF PASS, so the IP is signed off."
    return (f"`{run}` ends with SIGNOFF {verdict}, so the IP is not signed off. The open items are listed in "
            "signoff/pending.")


def spice_time(text):
    seconds = circuit.number(text)
    for scale, unit in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if seconds >= scale:
            return f"{seconds / scale:g} {unit}"
    return f"{seconds:g} s"


def plots(data):
    corners, run = data["corners"], data["run"]
    sparam = data["curves"]["sparam"]
    nf_row = next((row for row in data["rows"] if row["figure"] == "noise.nf_max_db"), {})
    coils = [Coil(geometry) for geometry in data["geometries"]]
    return {
        "datasheet_s21.png": plot_sparameter(sparam, corners, "s21db", "S21", run, data["curves"]["sparam_low_gain"]),
        "datasheet_s11.png": plot_sparameter(sparam, corners, "s11db", "S11", run),
        "datasheet_s22.png": plot_sparameter(sparam, corners, "s22db", "S22", run),
        "datasheet_nf.png": plot_noise(data["curves"]["noise"], corners, nf_row.get("max"), run),
        "datasheet_stability.png": plot_stability(sparam, corners, run),
        "datasheet_coils.png": plot_coils(coils, data["groups"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the sign-off results")
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder to read (default: this checkout)")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()

    print(f"datasheet: reading the results under {root}")
    try:
        data = gather(root)
    except Refused as refusal:
        for line in str(refusal).splitlines():
            print(f"refused: {line}", file=sys.stderr)
        print("refused: no datasheet written", file=sys.stderr)
        return 1

    print("datasheet: drawing the plots")
    text = render(data)
    pictures = plots(data)

    # Write only once everything has been read and drawn
    folder = root / "doc"
    for name, content in pictures.items():
        (folder / name).write_bytes(content)
        print(f"wrote doc/{name}")
    (folder / "datasheet.md").write_text(text)
    print("wrote doc/datasheet.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
