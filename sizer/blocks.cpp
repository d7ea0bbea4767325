// Block sizing

#include "blocks.hpp"

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

namespace gorva {

namespace {

const double pi = 3.14159265358979;

// Estimated wire load of every net.
const double wire_ff = 0.15;

std::string with(double value, const std::string& unit, int digits = 3)
{
    return number(value, digits) + " " + unit;
}

class Sizing {
public:
    Sizing(const Kit& kit_tables, const Targets& design_targets, Report& output)
        : kit(kit_tables), targets(design_targets), report(output)
    {
    }

    const Kit& kit;
    const Targets& targets;
    Report& report;

    double in(const std::string& block, const std::string& name) const
    {
        return targets.get(block, name);
    }

    // Gate capacitance of one NMOS and one PMOS fin at mid-rail, the input of an inverter per fin.
    double inverter_fin_ff() const
    {
        double half = kit.vdd() / 2;
        return kit.cgg_ff("nmos_lvt", half, half) + kit.cgg_ff("pmos_lvt", half, half);
    }

    // Switching resistance of one fin, from the delay slope of the 2-fin inverter, t = 0.69 R C.
    double drive_ohm_fin() const
    {
        double slope = (kit.inverter_delay_ps("junction", 4) - kit.inverter_delay_ps("junction", 0))
                       / (4 * 2 * inverter_fin_ff());
        return slope / 0.69 * 2 * 1000;
    }

    // Trip point of an inverter with equal fins, where I_n(v, v) = I_p(vdd - v, vdd - v).
    double trip_v() const
    {
        double vdd = kit.vdd(), low = 0.1 * vdd, high = 0.9 * vdd;
        for (int i = 0; i < 60; ++i) {
            double middle = 0.5 * (low + high);
            double excess = kit.current_ua("nmos_lvt", middle, middle)
                            - kit.current_ua("pmos_lvt", vdd - middle, vdd - middle);
            (excess > 0 ? high : low) = middle;
        }
        return 0.5 * (low + high);
    }

    double gamma() const
    {
        return gamma_from_delays(kit.inverter_delay_ps("junction", 0),
                                 kit.inverter_delay_ps("junction", 4));
    }

    // Inverter pair of one stage, both devices at the same fin count.
    void inverter(const std::string& block, const std::string& down, const std::string& up,
                  const Rounded& fins, const std::string& equation)
    {
        report.device(block, down, fins, equation);
        report.same(block, up, down, "equal fins put the trip near vdd/2");
    }

    void minimum(const std::string& block, const std::vector<std::string>& names,
                 const std::string& reason)
    {
        for (const auto& name : names)
            report.rule(block, name, 1, "minimum size, " + reason);
    }
};

// Shared kit figures
void size_kit(Sizing& s)
{
    double gamma = s.gamma();
    double alpha = alpha_from_gamma(gamma);
    s.report.note("kit " + s.kit.folder + ", vdd " + with(s.kit.vdd(), "V"));
    s.report.note("gamma = 4 t0 / (t4 - t0) = 4 * " + with(s.kit.inverter_delay_ps("junction", 0), "ps")
                  + " / (" + with(s.kit.inverter_delay_ps("junction", 4), "ps") + " - "
                  + with(s.kit.inverter_delay_ps("junction", 0), "ps") + ") = " + number(gamma)
                  + ", 2-fin inverter with junction areas");
    s.report.note("alpha from alpha (ln alpha - 1) = gamma: alpha = " + number(alpha));
    s.report.note("FO4 without junction areas " + with(s.kit.inverter_delay_ps("bare", 4), "ps")
                  + ", with them " + with(s.kit.inverter_delay_ps("junction", 4), "ps"));
    s.report.note("inverter input per fin C_inv = cgg_n + cgg_p at vdd/2 = " + with(s.inverter_fin_ff(), "fF"));
    s.report.note("switching resistance of one fin R_fin = 2 (t4 - t0) / (0.69 * 8 C_inv) = " + with(s.drive_ohm_fin(), "ohm"));
    double half = s.kit.vdd() / 2;
    double drain = s.kit.cdd_ff("nmos_lvt", half, half) + s.kit.cdd_ff("pmos_lvt", half, half);
    s.report.note("for comparison (cdd_n + cdd_p) / C_inv at vdd/2 = " + with(drain, "fF") + " / "
                  + with(s.inverter_fin_ff(), "fF") + " = " + number(drain / s.inverter_fin_ff())
                  + ", below the delay figure, which also carries the Miller charge and the input slope");
    s.report.note("rounding: currents, offsets and drive for an edge or fan-out limit round up, cap limits "
                  "round down, ratios and tapers go to the nearest fin, never below 1");
}

// Converter input pair, returns the gate capacitance of one input in fF.
double size_c2c(Sizing& s)
{
    const std::string block = "c2c";
    s.report.note("");
    s.report.note(block);

    // size the input pair from the quadrature budget, counting the Miller share of cgd
    double c_max = s.in(block, "c_in_max_ff");
    double vgs = s.in(block, "pair_vgs_v"), vds = s.in(block, "pair_vds_v");
    double gain = s.in(block, "pair_gain");
    double cgg = s.kit.cgg_ff("nmos_lvt", vgs, vds), cgd = s.kit.cgd_ff("nmos_lvt", vgs, vds);
    double c_fin = cgg + gain * cgd;
    Rounded pair = round_down(c_max / c_fin);
    s.report.device(block, "Nip", pair,
                    "C_max / (cgg + A cgd) at vgs " + with(vgs, "V") + ", vds " + with(vds, "V") + " = "
                        + with(c_max, "fF") + " / (" + with(cgg, "fF") + " + " + number(gain) + " * "
                        + with(cgd, "fF") + ")");
    s.report.same(block, "Nin", "Nip", "matched pair");
    double swing = s.in("cml_clock_buffer", "swing_min_v");
    double edge = s.in("cml_clock_buffer", "edge_max_ps");
    double slew = 2 * 0.8 * swing * 1000 / edge;
    double offset = pair_offset_mv(pair.value);
    s.report.note("offset sigma = sqrt(2) * 25 mV / sqrt(" + std::to_string(pair.value) + ") = "
                  + with(offset, "mV") + ", differential slew 2 * 0.8 * " + with(swing, "V") + " / "
                  + with(edge, "ps") + " = " + with(slew, "mV/ps") + ", edge shift sigma = "
                  + with(edge_shift_ps(offset, slew), "ps"));

    // split the side current between diode and cross-coupled loads
    double i_side = s.in(block, "side_current_ma") * 1000;
    double vsg = s.kit.vdd() - s.in(block, "output_cm_v");
    double ratio = s.in(block, "cross_ratio");
    double i_fin = s.kit.current_ua("pmos_lvt", vsg, vsg);
    Rounded diode = round_up(i_side / (i_fin * (1 + ratio)));
    s.report.device(block, "Nloadp", diode,
                    "I_side / (I_p(" + with(vsg, "V") + ", " + with(vsg, "V") + ") (1 + k)) = "
                        + with(i_side, "uA") + " / (" + with(i_fin, "uA") + " * " + number(1 + ratio) + ")");
    s.report.same(block, "Nloadn", "Nloadp", "matched load");
    s.report.device(block, "Ncrossp", round_nearest(ratio * diode.value),
                    "k nfin(Nloadp) = " + number(ratio) + " * " + std::to_string(diode.value),
                    "below the diode so the latch has no hysteresis");
    s.report.same(block, "Ncrossn", "Ncrossp", "matched cross pair");
    s.report.note("check: equal-fin inverter trip from I_n(v, v) = I_p(vdd - v, vdd - v) at v = "
                  + with(s.trip_v(), "V") + " against the " + with(s.in(block, "output_cm_v"), "V")
                  + " output common mode");

    // size the first inverters by their noise at the trip point, which the clock bench measures
    for (const char* side : {"p", "n"}) {
        std::string suffix = side;
        s.report.rule(block, "Ndown1" + suffix, 4,
                      "set by simulation, 4 fins hold this stage's noise at the trip point to 0.20 ps rms at ss_hot");
        s.report.same(block, "Nup1" + suffix, "Ndown1" + suffix, "equal fins put the trip near vdd/2");
    }

    // drive the chain input at the target fan-out
    double chain_in = s.in("clock_chain", "first_stage_fins") * s.inverter_fin_ff() + wire_ff;
    double fanout = s.in(block, "output_fanout");
    Rounded out = round_up(chain_in / (fanout * s.inverter_fin_ff()));
    for (const char* side : {"p", "n"}) {
        std::string suffix = side;
        s.inverter(block, "Ndown2" + suffix, "Nup2" + suffix, out,
                   "(C_chain + C_wire) / (h C_inv) = " + with(chain_in, "fF") + " / (" + number(fanout)
                       + " * " + with(s.inverter_fin_ff(), "fF") + ")");
    }

    // match the keepers to the output inverters so that outp and outn cross together
    for (const char* side : {"p", "n"}) {
        std::string suffix = side;
        s.report.same(block, "Nkeepdown" + suffix, "Ndown2" + suffix, "keeper equal to the output inverter");
        s.report.same(block, "Nkeepup" + suffix, "Nup2" + suffix, "keeper equal to the output inverter");
    }
    return pair.value * c_fin;
}

// Tap load, the converter input pair alone on resistor loads
void size_c2c_tap_load(Sizing& s)
{
    const std::string block = "c2c_tap_load";
    s.report.note("");
    s.report.note(block + ", the input pair of c2c");
    for (const char* name : {"Nip", "Nin"})
        s.report.rule(block, name, s.report.fins("c2c", name), "same as c2c " + std::string(name));
}

// CML clock buffer
void size_cml_clock_buffer(Sizing& s, double c_tap)
{
    const std::string block = "cml_clock_buffer";
    s.report.note("");
    s.report.note(block);

    // set the tail current from the swing at tt, which leaves the minimum at ss_hot
    double swing = s.in(block, "swing_tt_v");
    double r_load = s.in(block, "r_load_ohm");
    double r_limit = s.in(block, "r_load_max_ohm");
    if (r_load > r_limit)
        throw std::runtime_error(block + ": load of " + with(r_load, "ohm") + " is above " + with(r_limit, "ohm"));
    double i_tail = swing / r_load * 1e6;
    s.report.note("I_tail = swing_tt / R_load = " + with(swing, "V") + " / " + with(r_load, "ohm") + " = "
                  + with(i_tail / 1000, "mA"));

    // size the pair to carry the whole tail with its input high, at the chosen gm/ID
    double gm_id = s.in(block, "pair_gm_id");
    double vds = s.in(block, "pair_vds_v");
    double vgs = s.kit.vgs_at_gm_id("nmos_lvt", gm_id, vds);
    double i_fin = s.kit.current_ua("nmos_lvt", vgs, vds);
    Rounded pair = round_up(i_tail / i_fin);
    s.report.device(block, "Np", pair,
                    "I_tail / I_n(gm/ID " + number(gm_id) + ": vgs " + with(vgs, "V") + ", vds " + with(vds, "V")
                        + ") = " + with(i_tail, "uA") + " / " + with(i_fin, "uA"));
    s.report.same(block, "Nn", "Np", "matched pair");

    // size the reference diode from the resistor current
    double v_bias = s.in(block, "bias_v");
    double r_ref = s.in(block, "r_ref_ohm");
    double i_ref = (s.kit.vdd() - v_bias) / r_ref * 1e6;
    double i_diode = s.kit.current_ua("nmos_lvt", v_bias, v_bias);
    s.report.device(block, "Nref", round_up(i_ref / i_diode),
                    "((vdd - V_bias) / R_ref) / I_n(" + with(v_bias, "V") + ", " + with(v_bias, "V")
                        + ") = " + with(i_ref, "uA") + " / " + with(i_diode, "uA"));

    // size the tail at its own drain voltage
    double v_tail = s.in(block, "tail_v");
    double i_tail_fin = s.kit.current_ua("nmos_lvt", v_bias, v_tail);
    s.report.device(block, "Ntail", round_up(i_tail / i_tail_fin),
                    "I_tail / I_n(" + with(v_bias, "V") + ", " + with(v_tail, "V") + ") = "
                        + with(i_tail, "uA") + " / " + with(i_tail_fin, "uA"));

    // bound the far-end edge by 2.2 times the Elmore delay
    double r_line = s.in("clock_line", "r_ohm");
    double c_line = s.in("clock_line", "c_ff");
    double taps = s.in("clock_line", "taps");
    double c_drain = pair.value * s.kit.cdd_ff("nmos_lvt", vgs, vds) + wire_ff;
    double c_near = c_line + taps * c_tap + c_drain;
    double c_far = c_line / 2 + c_tap * (taps - 1) / 2 + c_tap;
    double line_ps = r_line * c_far * 1e-3;
    double edge = 2.2 * (r_load * c_near * 1e-3 + line_ps);
    double limit = s.in(block, "edge_max_ps");
    double r_max = (limit / 2.2 - line_ps) / (c_near * 1e-3);
    s.report.note("far-end edge = 2.2 (R_load C_near + R_line C_line,far) = 2.2 (" + with(r_load, "ohm") + " * "
                  + with(c_near, "fF") + " + " + with(r_line, "ohm") + " * " + with(c_far, "fF") + ") = "
                  + with(edge, "ps") + " against " + with(limit, "ps") + ", so R_load <= "
                  + with(r_max, "ohm") + " by this Elmore bound");
    if (r_load > r_max)
        s.report.note("check: R_load " + with(r_load, "ohm") + " is above the Elmore bound, the far-end edge "
                      "must be shown by simulation");

    // bound the tap capacitance by the same edge at the chosen load
    double fixed = r_load * (c_line + c_drain) + r_line * c_line / 2;
    double per_tap = r_load * taps + r_line * (taps + 1) / 2;
    double c_tap_max = (limit / 2.2 * 1000 - fixed) / per_tap;
    s.report.note("tap limit from the edge: C_tap <= (edge / 2.2 - R_load (C_line + C_drain) - R_line C_line / 2) / "
                  "(R_load taps + R_line (taps + 1) / 2) = " + with(c_tap_max, "fF") + " against the sized input of "
                  + with(c_tap, "fF"));
    if (c_tap > c_tap_max)
        s.report.note("check: the converter input is above the tap limit, so the sized input and the edge "
                      "cannot both hold at this load");
}

// Tapered inverter chain from the converter to the mux clock pins
void size_clock_chain(Sizing& s)
{
    const std::string block = "clock_chain";
    s.report.note("");
    s.report.note(block);

    double alpha = alpha_from_gamma(s.gamma());
    double first = s.in(block, "first_stage_fins");
    double c_in = first * s.inverter_fin_ff() + wire_ff;
    double c_load = s.in(block, "load_ff");
    double raw = stage_count(c_load, c_in, alpha);

    // keep the chain non-inverting with the fewest even stages
    int stages = 2 * static_cast<int>(std::floor(raw / 2 + 0.5));
    if (stages < 2)
        stages = 2;
    s.report.note("n = ln(C_load / C_in) / ln alpha = ln(" + with(c_load, "fF") + " / " + with(c_in, "fF")
                  + ") / ln " + number(alpha) + " = " + number(raw) + ", nearest even count " + std::to_string(stages)
                  + " so out follows in");
    double ratio = std::pow(c_load / c_in, 1.0 / stages);
    for (int stage = 0; stage < stages; ++stage) {
        std::string index = std::to_string(stage + 1);
        if (stage == 0) {
            s.report.rule(block, "Ndown1", static_cast<int>(first),
                          "first stage at the converter's output fan-out, C_in with its wire = " + with(c_in, "fF"));
            s.report.same(block, "Nup1", "Ndown1", "equal fins put the trip near vdd/2");
            continue;
        }
        double fins = first * std::pow(ratio, stage);
        int down = s.report.device(block, "Ndown" + index, round_nearest(fins),
                                   "nfin(Ndown1) (C_load / C_in)^(" + std::to_string(stage) + "/"
                                       + std::to_string(stages) + ") = " + number(first) + " * " + number(ratio)
                                       + "^" + std::to_string(stage));

        // skew the last pull-up so that the rise at the pins lands with the other phase's fall
        int extra = stage + 1 == stages ? static_cast<int>(s.in(block, "last_pull_up_extra_fins")) : 0;
        if (extra)
            s.report.rule(block, "Nup" + index, down + extra,
                          "nfin(Ndown" + index + ") + " + std::to_string(extra)
                              + ", rise and fall balanced at the mux pins by simulation");
        else
            s.report.same(block, "Nup" + index, "Ndown" + index, "equal fins put the trip near vdd/2");
    }
}

// Logic clock buffer and its dummies, the 2-fin inverter in the chains' load
void size_logic_clock_inverter(Sizing& s)
{
    const std::string block = "logic_clock_inverter";
    s.report.note("");
    s.report.note(block + ", in the clock tree level");
    s.report.rule(block, "Ndown", static_cast<int>(s.in(block, "fins")), "the logic clock buffer in the chain load");
    s.report.same(block, "Nup", "Ndown", "equal fins put the trip near vdd/2");
}

// SST driver slice, whole slice and half slice
void size_driver_slice(Sizing& s)
{
    const std::string block = "driver_slice";
    s.report.note("");
    s.report.note(block);

    double unit = s.in(block, "unit_ohm");
    double share = s.in(block, "device_share");
    double fanout = s.in(block, "predriver_fanout");
    double vds = s.in(block, "leg_vds_v");
    double r_n = s.kit.ron_static_ohm("nmos_lvt", vds), r_p = s.kit.ron_static_ohm("pmos_lvt", vds);
    double r_msb = unit * 3 / 2;
    s.report.note("unit " + with(unit, "ohm") + ", MSB leg 2/3 unit = " + with(r_msb, "ohm")
                  + ", LSB leg 1/3 unit = " + with(2 * r_msb, "ohm") + ", device share " + number(share));

    // size the MSB legs in steps of four so that the LSB legs and the half slice stay whole
    std::vector<std::pair<std::string, double>> legs = {{"Nmsb_leg_n", r_n}, {"Nmsb_leg_p", r_p}};
    int msb_fins[2];
    for (int i = 0; i < 2; ++i) {
        double raw = legs[i].second / (share * r_msb);
        Rounded fins = round_up(raw / 4);
        fins = {4 * fins.value, raw, "round up to a multiple of 4"};
        msb_fins[i] = s.report.device(block, legs[i].first, fins,
                                      "R_on,fin(" + with(vds, "V") + ") / (share R_msb) = "
                                          + with(legs[i].second, "ohm") + " / ("
                                          + number(share) + " * " + with(r_msb, "ohm") + ")");
    }
    s.report.note("MSB series resistor = R_msb - R_on,n / nfin = " + with(r_msb - r_n / msb_fins[0], "ohm"));
    s.report.rule(block, "Nlsb_leg_n", msb_fins[0] / 2, "nfin(Nmsb_leg_n) / 2, exact 2:1 with the MSB leg");
    s.report.rule(block, "Nlsb_leg_p", msb_fins[1] / 2, "nfin(Nmsb_leg_p) / 2, exact 2:1 with the MSB leg");

    // drive the leg gates at the target fan-out
    for (const char* plane : {"msb", "lsb"}) {
        std::string name = plane;
        int gate = s.report.fins(block, "N" + name + "_leg_n") + s.report.fins(block, "N" + name + "_leg_p");
        Rounded fins = round_nearest(gate / (2 * fanout) / 2);
        fins = {2 * fins.value, gate / (2 * fanout), "nearest even count, so the half slice stays whole"};
        s.inverter(block, "N" + name + "_pd_n", "N" + name + "_pd_p", fins,
                   "leg gate fins / (2 h) = " + std::to_string(gate) + " / (2 * " + number(fanout) + ")");
    }

    // keep selects and pass gates at minimum
    s.minimum(block, {"Npostb_p", "Npostb_n"}, "static select");
    for (const char* plane : {"msb", "lsb"}) {
        std::string name = plane;
        s.minimum(block, {"N" + name + "_tg_n", "N" + name + "_tg_p"}, "pass gate settles within a few ps");
        int stack = static_cast<int>(s.in(block, "tristate_fins"));
        for (const char* device : {"_ts_p1", "_ts_p2", "_ts_n1", "_ts_n2"})
            s.report.rule(block, "N" + name + device, stack,
                          "stacked pair of the inverting post path, within 3 ps of the pass-gate path by simulation");
    }

    // scale the legs and predrivers of a half slice by its weight
    std::vector<SizeLine> whole;
    for (const auto& line : s.report.lines())
        if (line.block == block)
            whole.push_back(line);
    const std::string half = block + "(weight=0.5)";
    for (const auto& line : whole) {
        bool scaled = line.device.find("_leg_") != std::string::npos || line.device.find("_pd_") != std::string::npos;
        if (scaled) {
            if (line.nfin % 2)
                throw std::runtime_error(block + " " + line.device + ": odd fin count cannot be halved");
            s.report.rule(half, line.device, line.nfin / 2,
                          "weight * nfin = 0.5 * " + std::to_string(line.nfin));
        } else {
            s.report.rule(half, line.device, line.nfin, "not scaled, " + line.equation);
        }
    }

    // merge the main slices, which share every input, into one instance of count slices
    int units = static_cast<int>(s.in(block, "unit_equivalents"));
    int post_whole = static_cast<int>(s.in(block, "post_whole_slices"));
    int post_half = static_cast<int>(s.in(block, "post_half_slices"));
    int trim = static_cast<int>(s.in(block, "trim_units"));
    double main_raw = units - post_whole - 0.5 * post_half - trim;
    if (main_raw != static_cast<int>(main_raw))
        throw std::runtime_error(block + ": main slices do not come to a whole number");
    int count = static_cast<int>(main_raw);
    s.report.note("main slices = units - post whole - 0.5 post half - trim units = " + std::to_string(units) + " - "
                  + std::to_string(post_whole) + " - 0.5 * " + std::to_string(post_half) + " - " + std::to_string(trim)
                  + " = " + std::to_string(count) + ", one instance with count=" + std::to_string(count));
    const std::string merged = block + "(count=" + std::to_string(count) + ")";
    for (const auto& line : whole)
        s.report.rule(merged, line.device, count * line.nfin,
                      "count * nfin = " + std::to_string(count) + " * " + std::to_string(line.nfin));
}

// Level trim legs beside the slices, a weight bank and a pull bank
void size_driver_trim(Sizing& s)
{
    const std::string block = "driver_trim";
    s.report.note("");
    s.report.note(block);

    double unit = s.in("driver_slice", "unit_ohm");
    double units = s.in("driver_slice", "trim_units");
    double vds = s.in("driver_slice", "leg_vds_v");
    double r_n = s.kit.ron_static_ohm("nmos_lvt", vds), r_p = s.kit.ron_static_ohm("pmos_lvt", vds);
    double step_weight = units / 84, step_pull = 3 * units / 32;
    s.report.note("weight step = units / 84 = " + number(step_weight) + " unit, pull step = 3 units / 32 = "
                  + number(step_pull) + " unit, R_on,fin at " + with(vds, "V") + " = " + with(r_n, "ohm") + " and "
                  + with(r_p, "ohm"));

    // take NMOS fins in whole steps and the PMOS at the nearest whole ratio of the on-resistances
    int step_n = static_cast<int>(s.in(block, "fin_step"));
    Rounded step_p = round_nearest(step_n * r_p / r_n);
    s.report.note("PMOS fins per NMOS step = " + std::to_string(step_n) + " R_on,p / R_on,n = " + number(step_n * r_p / r_n)
                  + ", nearest " + std::to_string(step_p.value));

    // keep the code complements and the weight selects at minimum
    for (const char* bank : {"w", "p"}) {
        for (int bit = 0; bit < 4; ++bit) {
            std::string name = std::string("N") + bank + "bar" + std::to_string(bit);
            s.minimum(block, {name + "_p", name + "_n"}, "static code complement");
        }
    }
    for (int bit = 0; bit < 4; ++bit) {
        std::string name = "Nw" + std::to_string(bit);
        s.minimum(block, {name + "_tgm_n", name + "_tgm_p", name + "_tgl_n", name + "_tgl_p"}, "static select");
    }

    // hold each weight leg device under its share of the leg, rounding up to whole steps
    double share_weight = s.in(block, "weight_device_share");
    auto weight_leg = [&](const std::string& name, double steps) {
        double leg = unit / (steps * step_weight);
        double raw = r_n / (share_weight * leg);
        Rounded fins{step_n * round_up(raw / step_n).value, raw, "round up to whole steps of " + std::to_string(step_n)};
        int nmos = s.report.device(block, name + "_leg_n", fins,
                                   "R_on,n / (share R_leg) = " + with(r_n, "ohm") + " / (" + number(share_weight) + " * "
                                       + with(leg, "ohm") + ")");
        s.report.rule(block, name + "_leg_p", nmos / step_n * step_p.value,
                      "nfin(" + name + "_leg_n) * " + std::to_string(step_p.value) + " / " + std::to_string(step_n)
                          + ", pulls up as strongly as the NMOS pulls down");
    };
    for (int bit = 0; bit < 4; ++bit)
        weight_leg("Nw" + std::to_string(bit), 1 << bit);
    weight_leg("Nwfix", s.in(block, "weight_fixed_steps"));

    // put each pull leg stack at its share of the leg, the MSB part with 2/3 of the conductance
    double share_pull = s.in(block, "pull_stack_share");
    for (int bit = 0; bit < 4; ++bit) {
        for (const char* plane : {"m", "l"}) {
            std::string name = "Np" + std::to_string(bit) + plane;
            double fraction = plane[0] == 'm' ? 2.0 / 3 : 1.0 / 3;
            double leg = unit / (fraction * (1 << bit) * step_pull);
            double raw = 2 * r_n / (share_pull * leg);
            Rounded fins{step_n * round_nearest(raw / step_n).value, raw, "nearest whole step of " + std::to_string(step_n)};
            int nmos = s.report.device(block, name + "_data_n", fins,
                                       "2 R_on,n / (share R_leg) = 2 * " + with(r_n, "ohm") + " / (" + number(share_pull)
                                           + " * " + with(leg, "ohm") + ")",
                                       "stack of two, the leg resistor takes the rest");
            s.report.same(block, name + "_en_n", name + "_data_n", "stack of two");
            s.report.rule(block, name + "_data_p", nmos / step_n * step_p.value,
                          "nfin(" + name + "_data_n) * " + std::to_string(step_p.value) + " / " + std::to_string(step_n)
                              + ", pulls up as strongly as the NMOS pulls down");
            s.report.same(block, name + "_en_p", name + "_data_p", "stack of two");
        }
    }

    // hold the fixed pull-down legs under the weight share, single devices
    for (const char* plane : {"m", "l"}) {
        double fraction = plane[0] == 'm' ? 2.0 / 3 : 1.0 / 3;
        double leg = unit / (fraction * step_pull);
        s.report.device(block, std::string("Npfix") + plane + "_n", round_up(r_n / (share_weight * leg)),
                        "R_on,n / (share R_leg) = " + with(r_n, "ohm") + " / (" + number(share_weight) + " * "
                            + with(leg, "ohm") + ")",
                        "pull-down only");
    }

    // drive the leg gates of each plane at the target fan-out, every weight leg counted on both
    double fanout = s.in(block, "inverter_fanout");
    int weight_gates = 0;
    for (int bit = 0; bit < 4; ++bit) {
        std::string name = "Nw" + std::to_string(bit);
        weight_gates += s.report.fins(block, name + "_leg_n") + s.report.fins(block, name + "_leg_p");
    }
    for (const char* plane : {"msb", "lsb"}) {
        std::string suffix = plane[0] == 'm' ? "m" : "l";
        int gates = weight_gates + s.report.fins(block, "Npfix" + suffix + "_n");
        if (suffix == "m")
            gates += s.report.fins(block, "Nwfix_leg_n") + s.report.fins(block, "Nwfix_leg_p");
        for (int bit = 0; bit < 4; ++bit) {
            std::string name = "Np" + std::to_string(bit) + suffix;
            gates += s.report.fins(block, name + "_data_n") + s.report.fins(block, name + "_data_p");
        }
        s.inverter(block, "N" + std::string(plane) + "_inv_n", "N" + std::string(plane) + "_inv_p",
                   round_up(gates / (2 * fanout)),
                   "leg gate fins / (2 h) = " + std::to_string(gates) + " / (2 * " + number(fanout) + ")");
    }
}

// Quarter-rate mux
void size_mux4(Sizing& s)
{
    const std::string block = "mux4";
    s.report.note("");
    s.report.note(block);

    // keep the dynamic capture and hold latches at minimum
    std::vector<std::string> latches;
    for (const char* name : {"Nm0", "Nm1", "Nm2", "Nm3", "Ns0", "Ns1", "Ns2", "Ns3"})
        for (const char* device : {"_tg_n", "_tg_p", "_inv_n", "_inv_p"})
            latches.push_back(std::string(name) + device);
    s.minimum(block, latches, "dynamic latch with a slot of slack");

    // widen the pass gates into the stored slot gates, so a new level settles while ck0 is high
    for (const char* name : {"Nr2", "Nr3"})
        for (const char* device : {"_tg_n", "_tg_p"})
            s.report.rule(block, std::string(name) + device, 2,
                          "into the slot inverter's gate and store capacitor, by simulation against the edge jitter at ss_hot");

    // size every slot alike, the inverter stronger than its pass gate
    int slot_fins = static_cast<int>(s.in(block, "slot_fins"));
    int pass_fins = static_cast<int>(s.in(block, "pass_fins"));
    for (int slot = 0; slot < 4; ++slot) {
        std::string index = std::to_string(slot);
        for (const char* kind : {"_n", "_p"}) {
            s.report.rule(block, "Nq" + index + kind, slot_fins,
                          "slot inverter, every slot alike, by simulation against the alternation of the replica's falls");
            s.report.rule(block, "Nt" + index + kind, pass_fins,
                          "slot pass gate, every slot alike, by simulation for the merge node's settling at ss_hot");
        }
    }

    // drive each pass gate's NMOS from the pulse inverter at the target fan-out
    double fanout = s.in(block, "pulse_fan_out");
    int pulse_fins = 0;
    for (int slot = 0; slot < 4; ++slot) {
        std::string name = "Np" + std::to_string(slot);
        pulse_fins = s.report.device(block, name + "_inv_n", round_nearest(pass_fins / (2 * fanout)),
                                     "nfin(Nt_n) / (2 h) = " + std::to_string(pass_fins) + " / (2 * " + number(fanout) + ")");
        s.report.same(block, name + "_inv_p", name + "_inv_n", "equal fins put the trip near vdd/2");
    }

    // The NAND drives the PMOS pass device and the pulse inverter. Its stacked NMOS pair is sized
    // to pull down as fast as the single PMOS pulls up.
    int nand_load = pass_fins + 2 * pulse_fins;
    for (int slot = 0; slot < 4; ++slot) {
        std::string name = "Np" + std::to_string(slot);
        int up = s.report.device(block, name + "_open_p", round_nearest(nand_load / (2 * fanout) / 2.5),
                                 "(nfin(Nt_p) + 2 nfin(Np_inv)) / (2 h) / 2.5 = " + std::to_string(nand_load) + " / (2 * "
                                     + number(fanout) + ") / 2.5, NAND2 logical effort and two inputs");
        s.report.same(block, name + "_close_p", name + "_open_p", "the closing edge, sized with the opening one");
        s.report.rule(block, name + "_open_n", up + 1, "stacked pair conducts about as the single PMOS");
        s.report.same(block, name + "_close_n", name + "_open_n", "stacked with the opening device");
    }

    // size the output inverter for a time constant into the driver pin
    double c_load = s.in(block, "output_load_ff");
    double tau = s.in(block, "output_tau_ps");
    double raw = s.drive_ohm_fin() * c_load * 1e-3 / tau;
    s.inverter(block, "Ny_n", "Ny_p", round_nearest(raw),
               "R_fin C_load / tau = " + number(s.drive_ohm_fin()) + " ohm * " + with(c_load, "fF") + " / "
                   + with(tau, "ps"));

    // give ck90 and ck270 the gate charge of the latches on ck0 and ck180
    int dummy = static_cast<int>(s.in(block, "clock_dummy_fins"));
    for (const char* phase : {"ck90", "ck270"})
        s.report.rule(block, std::string("Ndummy_") + phase, dummy,
                      "gate charge of the ten latch pass gates on ck0 and ck180, by simulation");
}

// Gain stages and limiting inverters of the RC-CR splitter
void size_rccr_quadrature(Sizing& s)
{
    const std::string block = "rccr_quadrature";
    s.report.note("");
    s.report.note(block);

    int input = static_cast<int>(s.in(block, "amp_input_fins"));
    int diode = static_cast<int>(s.in(block, "amp_diode_fins"));
    int limiter = static_cast<int>(s.in(block, "limiter_fins"));
    int output = static_cast<int>(s.in(block, "output_fins"));
    for (const char* chain : {"q", "i"}) {
        std::string name = std::string("N") + chain;
        s.report.rule(block, name + "an", input, "gain stage input, gate load about a tenth of the branch capacitor");
        s.report.same(block, name + "ap", name + "an", "equal fins, trip at the bias replica");
        s.report.rule(block, name + "dn", diode,
                      "diode load, gain g_in / g_diode = " + std::to_string(input) + " / " + std::to_string(diode));
        s.report.same(block, name + "dp", name + "dn", "equal fins, output centred on the limiter trip");
        s.report.rule(block, name + "2n", limiter, "limiter after the gain stage");
        s.report.same(block, name + "2p", name + "2n", "equal fins put the trip near vdd/2");
        s.report.rule(block, name + "3n", output, "output inverter into the interpolator input stage");
        int output_pmos = static_cast<int>(s.in(block, std::string("output_pmos_") + chain + "_fins"));
        s.report.rule(block, name + "3p", output_pmos, "evens the high time of the output, by simulation");
    }
    int bias = static_cast<int>(s.in(block, "bias_fins"));
    s.report.rule(block, "Nbn", bias, "bias replica at the limiter trip, a low impedance for the CR branch with 1 pF");
    s.report.same(block, "Nbp", "Nbn", "same P to N ratio as the gain stages");
}

// Self-biased receive amplifier
void size_clock_receiver(Sizing& s)
{
    const std::string block = "clock_receiver";
    s.report.note("");
    s.report.note(block);

    // set gm from the loop gain into the feedback resistor and the RC-CR input
    double gain = s.in(block, "loop_gain");
    double r_feedback = s.in(block, "r_feedback_ohm");
    double z_load = s.in(block, "rccr_impedance_ohm");
    double bias = s.in(block, "bias_v");
    double r_parallel = r_feedback * z_load / (r_feedback + z_load);
    double vsg = s.kit.vdd() - bias;
    double gm_fin = s.kit.gm_id("nmos_lvt", bias, bias) * s.kit.current_ua("nmos_lvt", bias, bias)
                    + s.kit.gm_id("pmos_lvt", vsg, vsg) * s.kit.current_ua("pmos_lvt", vsg, vsg);
    double gm = gain / r_parallel * 1e6;
    s.inverter(block, "Nn", "Np", round_up(gm / gm_fin),
               "T / (R_f || Z_rccr) / (gm_n at " + with(bias, "V") + " + gm_p at " + with(vsg, "V") + ") = "
                   + number(gain) + " / "
                   + with(r_parallel, "ohm") + " / " + with(gm_fin, "uS") + " = " + with(gm, "uS") + " / "
                   + with(gm_fin, "uS"));
}

// Receive phase interpolator, weighted arms into differential mixing nodes and a differential comparator
void size_rx_phase_interpolator(Sizing& s)
{
    const std::string block = "rx_phase_interpolator";
    s.report.note("");
    s.report.note(block);
    auto pair = [&](const std::string& down, const std::string& up, int fins, const std::string& reason) {
        s.report.rule(block, down, fins, reason);
        s.report.same(block, up, down, "equal fins");
    };

    // hold the code lines against the switch kickback
    int code = static_cast<int>(s.in(block, "code_inverter_fins"));
    for (int bit = 0; bit < 7; ++bit) {
        std::string name = "Ncb" + std::to_string(bit);
        s.report.rule(block, name + "n", code, "static code complement, holds the switch gates against the arm edges");
        s.report.same(block, name + "p", name + "n", "equal fins");
    }

    // gate the extra units of bits 2 and 3 with code4
    int gate = static_cast<int>(s.in(block, "gate_fins"));
    for (const char* bit : {"2", "3"}) {
        std::string name = std::string("Ng") + bit;
        s.report.rule(block, name + "na", gate, "static NAND");
        for (const char* device : {"nb", "pa", "pb", "in", "ip"})
            s.report.same(block, name + device, name + "na", "static NAND and its inverter");
    }

    // split i and q into true and complement, one gate delay each
    int split = static_cast<int>(s.in(block, "split_fins"));
    for (const char* phase : {"i", "q"}) {
        std::string name = std::string("N") + phase;
        s.report.rule(block, name + "gn", split, "always-on pass gate with the delay of the complement inverter");
        s.report.same(block, name + "gp", name + "gn", "pairs the NMOS");
        s.report.same(block, name + "cn", name + "gn", "complement inverter, same fins as the pass gate");
        s.report.same(block, name + "cp", name + "gn", "complement inverter, same fins as the pass gate");
    }

    // select the pair with code5 and the polarity with code6, then buffer each arm
    int select = static_cast<int>(s.in(block, "select_fins"));
    for (const char* node : {"Nx0", "Nx1", "Ny0", "Ny1", "Nap", "Nan", "Nbp", "Nbn"})
        for (const char* device : {"an", "ap", "bn", "bp"})
            s.report.rule(block, std::string(node) + device, select, "select gate, as strong as the split stage");
    int arm_first = static_cast<int>(s.in(block, "arm_first_fins"));
    int arm = static_cast<int>(s.in(block, "arm_fins"));
    for (const char* node : {"Nap", "Nbp", "Nan", "Nbn"}) {
        std::string name = node;
        pair(name + "1n", name + "1p", arm_first, "light load on the select gates, fan-out 4 into the arm driver");
        pair(name + "2n", name + "2p", arm, "arm driver, droop about 1 % under the units, by simulation");
    }

    // Each unit's switch follows its conductance, so every switch is the same share of its resistor.
    double fin_weight = s.in(block, "unit_fin_weight");
    for (const char* unit : {"0", "1", "2", "3", "4", "e2", "e3"}) {
        double weight = s.in(block, std::string("weight_") + unit);
        int fins = weight < fin_weight ? 1 : static_cast<int>(std::lround(weight / fin_weight));
        for (const char* side : {"p", "n"})
            for (const char* device : {"an", "ap", "bn", "bp"})
                s.report.rule(block, std::string("Nw") + side + unit + device, fins,
                              "weight / w_fin = " + number(weight) + " / " + number(fin_weight) + " of 1024");
    }
    double fixed = s.in(block, "weight_f");
    int fixed_fins = fixed < fin_weight ? 1 : static_cast<int>(std::lround(fixed / fin_weight));
    for (const char* side : {"p", "n"})
        for (const char* device : {"an", "ap"})
            s.report.rule(block, std::string("Nw") + side + "f" + device, fixed_fins,
                          "weight / w_fin = " + number(fixed) + " / " + number(fin_weight) + " of 1024, always on");

    // short the mixing nodes while rst is high
    int reset = static_cast<int>(s.in(block, "reset_fins"));
    s.report.rule(block, "Nrstn", reset, "pulls mixp and mixn together within a few tens of ps");
    s.report.same(block, "Nrstp", "Nrstn", "equal fins");
    pair("Nrbn", "Nrbp", gate, "static rst complement");

    // Compare the mixing nodes. The diode loads outweigh the cross-coupled ones, so the stage never latches.
    int input = static_cast<int>(s.in(block, "cmp_input_fins"));
    int diode = static_cast<int>(s.in(block, "cmp_diode_fins"));
    int cross = static_cast<int>(s.in(block, "cmp_cross_fins"));
    for (const char* stage : {"1", "2"}) {
        for (const char* side : {"p", "n"}) {
            std::string name = std::string("Ncmp") + stage;
            pair(name + side + "n", name + side + "p", input, "input inverter, matched on both sides");
            pair(name + "d" + side + "n", name + "d" + side + "p", diode,
                       "diode load, holds the output common mode at the trip");
            pair(name + "x" + side + "n", name + "x" + side + "p", cross,
                       "cross-coupled load, differential gain g_in / (g_diode - g_cross) = " + std::to_string(input) + " / "
                           + std::to_string(diode - cross));
        }
    }

    // size the spine driver for its far-end edge and drive it at the target fan-out
    int first = static_cast<int>(s.in(block, "spine_first_fins"));
    s.report.rule(block, "Nl3n", first, "first spine stage");
    s.report.rule(block, "Nl3p", static_cast<int>(s.in(block, "spine_first_pmos_fins")),
                  "shortens the slicer clock high time by about 1 ps, by simulation");
    s.report.same(block, "Ncmpdn", "Nl3n", "dummy gives k2n the load of the first spine stage");
    s.report.same(block, "Ncmpdp", "Nl3n", "dummy gives k2n about the load of the first spine stage");
    int driver = static_cast<int>(s.in(block, "spine_driver_fins"));
    s.report.rule(block, "Ndrvn", driver, "far-end spine edge under 40 ps at ss_hot with doubled wires, by simulation");
    s.report.same(block, "Ndrvp", "Ndrvn", "equal fins");
    double fanout = s.in(block, "spine_fanout");
    s.inverter(block, "Npren", "Nprep", round_up(driver / fanout),
               "nfin(Ndrvn) / h = " + std::to_string(driver) + " / " + number(fanout));

    // compare with the equal-ratio taper, which sets delay rather than the edge
    double c_in = first * s.inverter_fin_ff();
    double c_load = s.in(block, "spine_load_ff");
    double ratio = std::pow(c_load / c_in, 1.0 / 3);
    s.report.note("check: equal-ratio taper (C_load / C_in)^(1/3) = (" + with(c_load, "fF") + " / " + with(c_in, "fF")
                  + ")^(1/3) = " + number(ratio) + " against alpha " + number(alpha_from_gamma(s.gamma()))
                  + ", fan-out of the driver on the spine " + number(c_load / (driver * s.inverter_fin_ff())));
}

// Slicer clock buffer, complementary 4 GHz clocks with a duty trim and the 2 GHz retimer clocks
void size_slicer_clock_buffer(Sizing& s)
{
    const std::string block = "slicer_clock_buffer";
    s.report.note("");
    s.report.note(block);

    // keep the spine tap light
    int input = static_cast<int>(s.in(block, "input_fins"));
    s.report.rule(block, "Nin", input, "one spine tap, a light load on the spine");
    s.report.rule(block, "Nip", input - 1, "one fin under the NMOS, with Ntp, centres the code-8 high time over the corners, by simulation");

    // Each trim leg is a 2^k-fin input device in series with an equal enable, and the fixed pair is about
    // as strong as the legs together, which keeps the largest step within about 1.6 times the smallest.
    int base = static_cast<int>(s.in(block, "trim_base_fins"));
    s.report.rule(block, "Ntn", base, "fixed pull-down of the trim stage, steps of 0.9 to 1.5 ps at tt, by simulation");
    s.report.rule(block, "Ntp", base + 1, "one fin over Ntn centres the code-8 high time over the corners, by simulation");
    int unit = static_cast<int>(s.in(block, "trim_unit_fins"));
    for (int bit = 0; bit < 4; ++bit) {
        std::string k = std::to_string(bit);
        int fins = unit << bit;
        for (const char* side : {"p", "n"}) {
            s.report.rule(block, "Nu" + k + side, fins, "trim leg 2^" + k + " * " + std::to_string(unit) + " fins");
            s.report.same(block, "Ne" + k + side, "Nu" + k + side, "enable equal to its leg");
        }
    }

    // size the slicer clock drivers from the edge, 2.2 R C
    double drive = s.drive_ohm_fin();
    double c_clk = s.in(block, "clk_load_ff");
    double edge = s.in(block, "clk_edge_ps");
    Rounded driver = round_up(2.2 * drive * c_clk * 1e-3 / edge);
    s.report.device(block, "Nkn", driver,
                    "2.2 R_fin C_clk / edge = 2.2 * " + with(drive, "ohm") + " * " + with(c_clk, "fF") + " / "
                        + with(edge, "ps"));
    double ratio = s.in(block, "driver_pmos_ratio");
    s.report.device(block, "Nkp", round_nearest(ratio * driver.value),
                    number(ratio) + " * nfin(Nkn) = " + number(ratio) + " * " + std::to_string(driver.value),
                    "equal rise and fall at the pins");
    s.report.same(block, "Nbn", "Nkn", "clkb driver equal to the clk driver");
    s.report.same(block, "Nbp", "Nkp", "clkb driver equal to the clk driver");

    // drive the clkb driver at the target fan-out
    double fanout = s.in(block, "predriver_fanout");
    s.report.device(block, "Ncn", round_up(driver.value / fanout),
                    "nfin(Nkn) / h = " + std::to_string(driver.value) + " / " + number(fanout));
    int driver_p = s.report.fins(block, "Nkp");
    s.report.device(block, "Ncp", round_up(driver_p / fanout),
                    "nfin(Nkp) / h = " + std::to_string(driver_p) + " / " + number(fanout));

    // match the clk pass gate to the clkb pre-driver delay
    int pass = static_cast<int>(s.in(block, "pass_gate_fins"));
    s.report.rule(block, "Ngn", pass, "always-on pass gate with the delay of the clkb pre-driver, by simulation");
    s.report.same(block, "Ngp", "Ngn", "pairs the NMOS");

    // keep the aligners weak against the drivers
    int weak = static_cast<int>(s.in(block, "aligner_fins"));
    for (const char* name : {"Nx1p", "Nx1n", "Nx2p", "Nx2n"})
        s.report.rule(block, name, weak, "weak aligner between b and c, by simulation");
    for (const char* name : {"Nx3p", "Nx3n", "Nx4p", "Nx4n"})
        s.report.device(block, name, round_nearest(driver.value / 4.0),
                        "nfin(Nkn) / 4 = " + std::to_string(driver.value) + " / 4", "quarter of the driver aligns the pin crossings");

    // keep the divider and rck1 latches small for a 2 GHz toggle
    for (const char* latch : {"m", "s", "l"}) {
        std::string name = std::string("N") + latch;
        s.report.rule(block, name + "tn", 2, "latch pass gate, equal fins on clk and clkb");
        s.report.same(block, name + "tp", name + "tn", "pairs the NMOS");
        s.report.rule(block, name + "1p", 2, "latch forward inverter");
        s.report.same(block, name + "1n", name + "1p", "equal fins");
        s.minimum(block, {name + "2p", name + "2n"}, "keeper");
        s.report.same(block, name + "fn", name + "tn", "keeper gate balances the clock loads");
        s.report.same(block, name + "fp", name + "tn", "keeper gate balances the clock loads");
    }
    s.report.rule(block, "Nqn", 2, "toggle feedback into the master input and the rck1 latch");
    s.report.same(block, "Nqp", "Nqn", "equal fins");

    // Clock the divider and the rck1 latch from b and c through their own inverters, so the
    // pass gates' load, which follows the divider state, stays off clk and clkb.
    s.report.rule(block, "Ndkp", 4, "twelve pass gate fins, a light load on b, by simulation");
    s.report.rule(block, "Ndkn", 3, "twelve pass gate fins, a light load on b, by simulation");
    s.report.same(block, "Ndbp", "Ndkp", "clkb side equal to the clk side");
    s.report.same(block, "Ndbn", "Ndkn", "clkb side equal to the clk side");

    // drive three retimer clock pins from each rck output
    int rck = static_cast<int>(s.in(block, "rck_fins"));
    for (const char* name : {"Nr0", "Nr0b", "Nr1", "Nr1b"}) {
        std::string base = name;
        s.report.rule(block, base + "n", rck, "three flip-flop clock pins");
        s.report.same(block, base + "p", base + "n", "equal fins");
    }
}

// Slicer clock tap load, the buffer input stage alone
void size_slicer_clock_tap_load(Sizing& s)
{
    const std::string block = "slicer_clock_tap_load";
    s.report.note("");
    s.report.note(block + ", the input stage of slicer_clock_buffer");
    for (const char* name : {"Nip", "Nin"})
        s.report.rule(block, name, s.report.fins("slicer_clock_buffer", name),
                      "same as slicer_clock_buffer " + std::string(name));
}

// Slicer retimer pair, two master-slave flip-flops on ck and ckb whose latches hold by charge
void size_rx_retimer(Sizing& s)
{
    const std::string block = "rx_retimer";
    s.report.note("");
    s.report.note(block);

    // keep both latches of each flop at minimum
    for (const char* flop : {"0", "1"}) {
        std::string master = std::string("Na") + flop, slave = std::string("Nb") + flop;
        s.minimum(block, {master + "_tg_n", master + "_tg_p", master + "_inv_p", master + "_inv_n"},
                  "master latch, the slicer holds d for 250 ps");
        s.minimum(block, {slave + "_tg_n", slave + "_tg_p"}, "slave pass gate, the master settles 125 ps ahead");
    }

    // make each flop's clock complement locally, its delay sets the master-slave overlap
    int clock_pairs = s.report.fins(block, "Na0_tg_n");
    double c_clock = clock_pairs * s.inverter_fin_ff() + wire_ff;
    double overlap = s.in(block, "clock_overlap_ps");
    s.report.note("complement clock load = " + std::to_string(clock_pairs) + " NMOS and PMOS pass-gate fin pair + wire = "
                  + std::to_string(clock_pairs) + " * " + with(s.inverter_fin_ff(), "fF") + " + " + with(wire_ff, "fF")
                  + " = " + with(c_clock, "fF"));
    for (const char* flop : {"0", "1"}) {
        std::string name = std::string("Nck") + flop;
        s.inverter(block, name + "_inv_n", name + "_inv_p", round_up(0.69 * s.drive_ohm_fin() * c_clock * 1e-3 / overlap),
                   "0.69 R_fin C_clock / t_overlap = 0.69 * " + with(s.drive_ohm_fin(), "ohm") + " * "
                       + with(c_clock, "fF") + " / " + with(overlap, "ps"));
    }

    // drive q into the logic pin and the wire within the delay target, t = 0.69 R C
    double pin = s.in(block, "logic_pin_fins");
    double c_q = pin * s.inverter_fin_ff() + wire_ff;
    double delay = s.in(block, "q_delay_ps");
    Rounded out = round_up(0.69 * s.drive_ohm_fin() * c_q * 1e-3 / delay);
    s.report.note("q load = logic pin C_inv + wire = " + number(pin) + " * " + with(s.inverter_fin_ff(), "fF") + " + "
                  + with(wire_ff, "fF") + " = " + with(c_q, "fF"));
    for (const char* flop : {"0", "1"}) {
        std::string name = std::string("Nb") + flop;
        s.inverter(block, name + "_inv_n", name + "_inv_p", out,
                   "0.69 R_fin C_q / t = 0.69 * " + with(s.drive_ohm_fin(), "ohm") + " * " + with(c_q, "fF") + " / "
                       + with(delay, "ps"));
    }
}

// Threshold DAC, three 9-bit R-2R ladders with an inverter switch on every arm
void size_threshold_dac(Sizing& s)
{
    const std::string block = "threshold_dac";
    s.report.note("");
    s.report.note(block);

    double arm = 2 * s.in(block, "r_ohm");
    double target = s.in(block, "switch_ohm");
    int predriver = static_cast<int>(s.in(block, "predriver_fins"));
    double r_n = s.kit.ron_ohm("nmos_lvt"), r_p = s.kit.ron_ohm("pmos_lvt");
    s.report.note("arm 2R = " + with(arm, "ohm") + ", switch " + with(target, "ohm") + " = "
                  + number(100 * target / arm) + " % of the arm");

    // Round the switches to the nearest fin. The arm resistor is cut by the switch resistance, so the
    // switch is a value to match rather than a limit.
    Rounded nmos = round_nearest(r_n / target), pmos = round_nearest(r_p / target);
    for (int output = 0; output < 3; ++output) {
        for (int bit = 0; bit < 9; ++bit) {
            std::string name = "Xout" + std::to_string(output) + ".Xbit" + std::to_string(bit) + ".";
            s.report.rule(block, name + "Npn", predriver, "static predriver, switch gates set after a start from zero, by simulation");
            s.report.same(block, name + "Npp", name + "Npn", "equal fins");
            s.report.device(block, name + "Nsn", nmos,
                            "R_on,fin / R_switch = " + with(r_n, "ohm") + " / " + with(target, "ohm"));
            s.report.device(block, name + "Nsp", pmos,
                            "R_on,fin / R_switch = " + with(r_p, "ohm") + " / " + with(target, "ohm"),
                            "the same resistance as the NMOS");
        }
    }

    // check the predriver against the switch gates it charges
    double half = s.kit.vdd() / 2;
    double gates = nmos.value * s.kit.cgg_ff("nmos_lvt", half, half) + pmos.value * s.kit.cgg_ff("pmos_lvt", half, half)
                   + wire_ff;
    s.report.note("check: predriver delay 0.69 R_fin C_gates / nfin = 0.69 * " + with(s.drive_ohm_fin(), "ohm") + " * "
                  + with(gates, "fF") + " / " + std::to_string(predriver) + " = "
                  + with(0.69 * s.drive_ohm_fin() * gates * 1e-3 / predriver, "ps"));
}

// StrongARM slicer with a PMOS pair and a current-steering offset trim
void size_strongarm_slicer(Sizing& s)
{
    const std::string block = "strongarm_slicer";
    s.report.note("");
    s.report.note(block);

    // take the latch devices from regeneration and refer their offset through the pair gain
    int latch_p = static_cast<int>(s.in(block, "latch_pmos_fins"));
    int latch_n = static_cast<int>(s.in(block, "latch_nmos_fins"));
    double gain = s.in(block, "pair_gain");
    s.report.rule(block, "Nlpin", latch_p, "latch PMOS, regeneration within 90 ps at ss_cold by simulation");
    s.report.same(block, "Nlpref", "Nlpin", "matched latch");
    s.report.rule(block, "Nlnin", latch_n, "latch NMOS, regeneration gm by simulation");
    s.report.same(block, "Nlnref", "Nlnin", "matched latch");
    double latch_p_mv = pair_offset_mv(latch_p) / gain, latch_n_mv = pair_offset_mv(latch_n) / gain;
    double latch_mv = std::sqrt(latch_p_mv * latch_p_mv + latch_n_mv * latch_n_mv);
    s.report.note("latch offset at the input = sqrt((" + with(pair_offset_mv(latch_p), "mV") + " / " + number(gain)
                  + ")^2 + (" + with(pair_offset_mv(latch_n), "mV") + " / " + number(gain) + ")^2) = "
                  + with(latch_mv, "mV"));

    // size the pair for the rest of the offset budget
    double limit = s.in(block, "offset_max_mv");
    if (latch_mv >= limit)
        throw std::runtime_error(block + ": the latch alone uses the offset budget");
    double pair_mv = std::sqrt(limit * limit - latch_mv * latch_mv);
    s.report.note("pair budget sigma_pair = sqrt(" + with(limit, "mV") + "^2 - " + with(latch_mv, "mV") + "^2) = "
                  + with(pair_mv, "mV"));
    int pair = s.report.device(block, "Nin", round_up(pair_fins_for_offset(pair_mv)),
                               "2 (25 mV / sigma_pair)^2 = 2 (25 mV / " + with(pair_mv, "mV") + ")^2");
    s.report.same(block, "Nref", "Nin", "matched pair");
    double total = std::sqrt(pair_offset_mv(pair) * pair_offset_mv(pair) + latch_mv * latch_mv);
    s.report.note("raw offset sigma at " + std::to_string(pair) + " pair fins = " + with(total, "mV") + " against "
                  + with(limit, "mV"));

    // check the trim range at the top threshold, where the pair has the least gm/ID
    double vdd = s.kit.vdd();
    double top = s.in(block, "top_threshold_ratio") * vdd;
    double drop = s.in(block, "tail_drop_v");
    double vsg = vdd - drop - top;
    double vsd = s.in(block, "pair_vsd_v");
    double gm_id = s.kit.gm_id("pmos_lvt", vsg, vsd);
    double trim = s.in(block, "trim_fins");
    double range = trim / pair / gm_id * 1000;
    double needed = s.in(block, "trim_range_mv");
    s.report.note("trim range = (trim fins / pair fins) (I/gm at vsg " + with(vsg, "V") + ") = (" + number(trim) + " / "
                  + std::to_string(pair) + ") * " + with(1000 / gm_id, "mV") + " = " + with(range, "mV") + " against "
                  + with(needed, "mV") + ", so the pair may have up to " + number(std::floor(trim / gm_id * 1000 / needed))
                  + " fins");

    // size the tail for the pair and the trim at a small drop
    double i_fin = s.kit.current_ua("pmos_lvt", vsg, vsd);
    double i_tail_fin = s.kit.current_ua("pmos_lvt", vdd, drop);
    double trim_current = s.in(block, "trim_current_fins");
    double current = (2 * pair + trim_current) * i_fin;
    s.report.device(block, "Ntail", round_up(current / i_tail_fin),
                    "(2 N_pair + N_trim,on) I_p(" + with(vsg, "V") + ", " + with(vsd, "V") + ") / I_p(vdd, " + with(drop, "V")
                        + ") = " + with(current, "uA") + " / " + with(i_tail_fin, "uA"));

    // switch the tail gate and the four reset gates on ckb within the delay target, t = 0.69 R C
    int reset = static_cast<int>(s.in(block, "reset_fins"));
    int drain_reset = static_cast<int>(s.in(block, "drain_reset_fins"));
    double tail_gate = s.report.fins(block, "Ntail") * s.kit.cgg_ff("pmos_lvt", vdd / 2, vdd / 2);
    double reset_gate = 2 * (reset + drain_reset) * s.kit.cgg_ff("nmos_lvt", vdd / 2, vdd / 2);
    double gate = tail_gate + reset_gate + wire_ff;
    double delay = s.in(block, "tail_gate_delay_ps");
    s.report.note("ckb load = tail gate + 4 reset gates + wire = " + with(tail_gate, "fF") + " + "
                  + with(reset_gate, "fF") + " + " + with(wire_ff, "fF") + " = " + with(gate, "fF"));
    s.inverter(block, "Nckn", "Nckp", round_up(0.69 * s.drive_ohm_fin() * gate * 1e-3 / delay),
               "0.69 R_fin C_ckb / t = 0.69 * " + with(s.drive_ohm_fin(), "ohm") + " * " + with(gate, "fF") + " / "
                   + with(delay, "ps"));

    // clear the internal nodes within the low phase
    s.report.rule(block, "Nrdin", drain_reset, "drain-node reset, leaves no residue of the last decision, by simulation");
    s.report.same(block, "Nrdref", "Nrdin", "reset");
    s.report.rule(block, "Nroin", reset, "reset, clears a few fF within the 125 ps low phase");
    s.report.same(block, "Nroref", "Nroin", "reset");

    // size the input and calibration switches
    int input = static_cast<int>(s.in(block, "input_switch_fins"));
    s.report.rule(block, "Nsin", input, "input pass gate, a few ps into the pair gate");
    s.report.same(block, "Nsip", "Nsin", "pairs the NMOS");
    s.report.same(block, "Nsrn", "Nsin", "same kickback network on the ref gate");
    s.report.same(block, "Nsrp", "Nsin", "same kickback network on the ref gate");
    s.minimum(block, {"Ncaln", "Ncalp"}, "static calibration select");
    s.minimum(block, {"Nscn", "Nscp"}, "no current in calibration, light leakage on the DAC output");
    s.minimum(block, {"Nstn", "Nstp"}, "slow on purpose, so trim kickback stays on gtrim");

    // Weigh bits 1 to 3 of the trim at 2^(b-1) fins on each side and bits 4 and 5 as three equal
    // units on each side. Bit 0 is one fin on the in side alone, which moves the difference by half of
    // bit 1, and a fixed fin on the ref side balances code 32. The register drives every switch gate.
    for (int bit = 0; bit < 4; ++bit) {
        std::string index = std::to_string(bit);
        int weight = bit == 0 ? 1 : 1 << (bit - 1);
        for (const char* side : {"i", "r"}) {
            if (bit == 0 && side[0] == 'r')
                continue;
            for (const char* device : {"Ne", "Nc"})
                s.report.rule(block, device + std::string(side) + index, weight,
                              bit == 0 ? "one fin on the in side alone, half of bit 1"
                                       : "binary weight 2^" + std::to_string(bit - 1) + " fins");
        }
    }
    int unit = static_cast<int>(s.in(block, "trim_unit_fins"));
    for (int k = 1; k <= 3; ++k)
        for (const char* device : {"Neu", "Ncu", "Neq", "Ncq"})
            s.report.rule(block, device + std::to_string(k), unit, "thermometer unit of bits 4 and 5, the weight of bit 4");
    for (const char* name : {"Nerf", "Ncrf"})
        s.report.rule(block, name, 1, "fixed fin on the ref side balances code 32 against the in-side bit 0");

    // size the output buffers and the set-reset latch
    int buffer = static_cast<int>(s.in(block, "buffer_fins"));
    s.report.rule(block, "Nbin", buffer, "equal small load on both latch outputs");
    for (const char* name : {"Nbip", "Nbrn", "Nbrp"})
        s.report.same(block, name, "Nbin", "equal load on both latch outputs");
    int drive = static_cast<int>(s.in(block, "output_fins"));
    s.report.rule(block, "Nqp1", drive, "drives two retimer flip-flop inputs");
    for (const char* name : {"Nqn1", "Nqn2", "Nqbp1", "Nqbn1", "Nqbn2"})
        s.report.same(block, name, "Nqp1", "set-reset latch, stacked pull-down matches the pull-up");
    s.minimum(block, {"Nqp2", "Nqbp2"}, "holds the state");
}

}

void size_blocks(const Kit& kit, const Targets& targets, Report& report)
{
    Sizing s(kit, targets, report);
    size_kit(s);
    double c_tap = size_c2c(s);
    size_c2c_tap_load(s);
    size_cml_clock_buffer(s, c_tap);
    size_clock_chain(s);
    size_logic_clock_inverter(s);
    size_mux4(s);
    size_driver_slice(s);
    size_driver_trim(s);
    size_clock_receiver(s);
    size_rccr_quadrature(s);
    size_rx_phase_interpolator(s);
    size_slicer_clock_buffer(s);
    size_slicer_clock_tap_load(s);
    size_rx_retimer(s);
    size_threshold_dac(s);
    size_strongarm_slicer(s);
}

}
