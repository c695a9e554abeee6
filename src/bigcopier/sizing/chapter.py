# Thermal noise and settling of the thesis chapter, section 9.2.2

import math

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Table 9.1 and the chapter's loop
TABLE_9_1 = {"dv_s": 0.75, "dv_b": 0.55, "dv_c": 0.7, "dv_1": 0.2, "dv_2": 0.3, "dv_3": 0.1, "c": 0.15e-12,
             "v_cm": 1.86}
UNIT_CURRENT = 5e-6
N = 4
OSR = 128
SAMPLE_RATE = 2.048e6
HALF_PHASE = 1 / (2 * SAMPLE_RATE)
CHAPTER_SNR_DB = 72.0
SETTLING_ERROR = 1e-3


def bracket(dv_s, dv_b, dv_c, n=N):
    """The bracket of eq 9.14, (4N + 1) + (6N + 1) dv_s / dv_b + 2N dv_s / dv_c."""
    return (4 * n + 1) + (6 * n + 1) * dv_s / dv_b + 2 * n * dv_s / dv_c


def snr_db(c, dv_s, dv_b, dv_c, temp_c, m, n=N, osr=OSR):
    """Eq 9.14: SNR of INT1's thermal noise for storage C per unit g_ms."""
    kt = BOLTZMANN * (temp_c + KELVIN)
    return 10 * math.log10(m**2 * osr * c * dv_s**2 / (kt * 8 / 3 * bracket(dv_s, dv_b, dv_c, n)))


def c_for_snr(target_db, dv_s, dv_b, dv_c, temp_c, m, n=N, osr=OSR):
    """Storage C per unit g_ms that gives target_db by eq 9.14."""
    return 10 ** ((target_db - snr_db(1.0, dv_s, dv_b, dv_c, temp_c, m, n, osr)) / 10)


def settling_current(c, dv_s, window=HALF_PHASE, error=SETTLING_ERROR):
    """Unit current at which tau = C dv_s / I leaves error after window: I = C dv_s ln(1 / error) / window."""
    return c * dv_s * math.log(1 / error) / window


def chapter_figures(temp_c=27.0, m=1.0):
    """The chapter's SNR with Table 9.1, its minimum C for 72 dB and the settling current of that C."""
    table = TABLE_9_1
    c = c_for_snr(CHAPTER_SNR_DB, table["dv_s"], table["dv_b"], table["dv_c"], temp_c, m)
    return {
        "snr_db": snr_db(table["c"], table["dv_s"], table["dv_b"], table["dv_c"], temp_c, m),
        "c_pf": c * 1e12,
        "i_settle_ua": settling_current(c, table["dv_s"]) * 1e6,
    }
