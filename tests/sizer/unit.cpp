// Sizer unit tests

#include "check.hpp"
#include "csv.hpp"
#include "equations.hpp"
#include "kit.hpp"
#include "netlist.hpp"
#include "report.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <string>

namespace {

int failures = 0;
int checks = 0;

void near(const std::string& what, double got, double expected, double tolerance)
{
    ++checks;
    if (std::fabs(got - expected) > tolerance) {
        std::cout << "FAIL " << what << ": got " << got << ", expected " << expected << "\n";
        ++failures;
    }
}

void throws(const std::string& what, const std::function<void()>& action)
{
    ++checks;
    try {
        action();
    } catch (const std::exception&) {
        return;
    }
    std::cout << "FAIL " << what << ": no error\n";
    ++failures;
}

void section(const std::string& name)
{
    std::cout << "sizer_tests: " << name << "\n";
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: gorva_sizer_tests CASES_FOLDER\n";
        return 2;
    }
    std::string cases = argv[1];
    using namespace gorva;

    // stage ratio and self-loading
    section("alpha and gamma");
    near("alpha at gamma 0", alpha_from_gamma(0), std::exp(1.0), 1e-9);
    near("alpha at gamma 1", alpha_from_gamma(1), 3.5911, 1e-4);
    double alpha = alpha_from_gamma(3.62);
    near("alpha solves its equation", alpha * (std::log(alpha) - 1), 3.62, 1e-9);
    near("gamma from 1 ps and 5 ps", gamma_from_delays(1, 5), 1.0, 1e-12);
    near("gamma from 2 ps and 6 ps", gamma_from_delays(2, 6), 2.0, 1e-12);
    throws("gamma with FO4 below the unloaded delay", [] { gamma_from_delays(5, 4); });
    throws("alpha of a negative gamma", [] { alpha_from_gamma(-1); });
    near("stages for 100 at alpha 10", stage_count(100, 1, 10), 2.0, 1e-12);

    // offset and edge shift
    section("offset");
    near("pair offset at 2 fins", pair_offset_mv(2), 25.0, 1e-12);
    near("pair offset at 8 fins", pair_offset_mv(8), 12.5, 1e-12);
    near("fins for 12 mV", pair_fins_for_offset(12), 8.6806, 1e-4);
    near("fins for 12 mV rounded up", round_up(pair_fins_for_offset(12)).value, 9, 0);
    near("edge shift", edge_shift_ps(3.84, 9.6), 0.4, 1e-12);
    throws("edge shift at zero slew", [] { edge_shift_ps(1, 0); });

    // rounding rules
    section("rounding");
    near("round up 3.2", round_up(3.2).value, 4, 0);
    near("round up of a whole quotient", round_up(12.0 / 4.0 * 3.0 / 3.0).value, 3, 0);
    near("nearest 2.5", round_nearest(2.5).value, 3, 0);
    near("nearest 2.49", round_nearest(2.49).value, 2, 0);
    near("round down 4.9", round_down(4.9).value, 4, 0);
    near("round up keeps one fin", round_up(0.2).value, 1, 0);
    throws("round down below one fin", [] { round_down(0.5); });
    throws("round up of not a number", [] { round_up(std::nan("")); });

    // CSV reading
    section("csv");
    Table table = read_csv(cases + "/sizer_kit/gamma.csv");
    near("gamma.csv rows", static_cast<double>(table.rows.size()), 2, 0);
    near("gamma.csv value", table.number(1, table.column("gamma")), 2.0, 1e-12);
    throws("missing csv", [&] { read_csv(cases + "/sizer_kit/absent.csv"); });
    throws("missing column", [&] { table.column("absent"); });
    Table garbled = read_csv(cases + "/sizer_kit_garbled/mos_iv.csv");
    throws("garbled number", [&] { garbled.number(3, garbled.column("vgs")); });

    // kit lookups on the known-answer tables
    section("kit");
    Kit kit(cases + "/sizer_kit");
    near("vdd", kit.vdd(), 0.70, 1e-12);
    near("current on the grid", kit.current_ua("nmos_lvt", 0.5, 0.35), 9.0, 1e-9);
    near("current between gate points", kit.current_ua("nmos_lvt", 0.45, 0.35), 6.5, 1e-9);
    near("current between drain curves", kit.current_ua("nmos_lvt", 0.5, 0.525), 9.45, 1e-9);
    near("pmos current", kit.current_ua("pmos_lvt", 0.6, 0.35), 8.0, 1e-9);
    near("gm/ID", kit.gm_id("nmos_lvt", 0.4, 0.35), 10.0, 1e-9);
    near("gate at gm/ID 5", kit.vgs_at_gm_id("nmos_lvt", 5, 0.35), 0.6, 1e-6);
    near("gate at gm/ID 10", kit.vgs_at_gm_id("nmos_lvt", 10, 0.70), 0.4, 1e-6);
    near("gate capacitance", kit.cgg_ff("nmos_lvt", 0.5, 0.35), 0.05, 1e-12);
    near("drain capacitance ignores the 8-fin rows", kit.cdd_ff("nmos_lvt", 0.5, 0.35), 0.07, 1e-12);
    near("nmos on-resistance at the lowest vds, listed first", kit.ron_ohm("nmos_lvt"), 5000, 1e-9);
    near("pmos on-resistance at the lowest vds, listed last", kit.ron_ohm("pmos_lvt"), 7200, 1e-9);
    near("static on-resistance on the grid", kit.ron_static_ohm("nmos_lvt", 0.01), 5090, 1e-9);
    near("static on-resistance between points", kit.ron_static_ohm("nmos_lvt", 0.0075), 5040, 1e-9);
    near("static on-resistance, rows listed high to low", kit.ron_static_ohm("pmos_lvt", 0.0075), 7240, 1e-9);
    throws("static on-resistance above the table", [&] { kit.ron_static_ohm("nmos_lvt", 0.2); });
    near("inverter FO4", kit.inverter_delay_ps("junction", 4), 12, 1e-12);
    near("gamma of the kit", gamma_from_delays(kit.inverter_delay_ps("junction", 0),
                                                kit.inverter_delay_ps("junction", 4)), 2.0, 1e-12);
    throws("gate above the table", [&] { kit.current_ua("nmos_lvt", 0.8, 0.35); });
    throws("drain below the table", [&] { kit.current_ua("nmos_lvt", 0.5, 0.1); });
    throws("unknown device", [&] { kit.current_ua("nmos_hvt", 0.5, 0.35); });
    throws("gm/ID out of reach", [&] { kit.vgs_at_gm_id("nmos_lvt", 50, 0.35); });
    throws("missing fanout", [&] { kit.inverter_delay_ps("junction", 2); });
    throws("missing kit folder", [&] { Kit absent(cases + "/sizer_kit_absent"); });
    throws("garbled kit", [&] { Kit bad(cases + "/sizer_kit_garbled"); });

    // expressions and netlists
    section("netlist");
    near("expression with a parameter", evaluate("{4*weight}", {{"weight", "0.5"}}), 2.0, 1e-12);
    near("expression with brackets", evaluate("2*(3+1)-1", {}), 7.0, 1e-12);
    near("scale suffix", evaluate("1.5k", {}), 1500, 1e-9);
    near("parameter of a parameter", evaluate("a*2", {{"a", "b+1"}, {"b", "2"}}), 6.0, 1e-12);
    throws("unknown name", [] { evaluate("4*size", {}); });
    throws("self reference", [] { evaluate("a", {{"a", "a+1"}}); });
    throws("trailing text", [] { evaluate("4 4", {}); });
    auto blocks = read_netlist(cases + "/sizer_block.sp");
    near("one subcircuit", static_cast<double>(blocks.size()), 1, 0);
    near("three devices", static_cast<double>(blocks[0].devices.size()), 3, 0);
    near("continued device fins", device_fins(blocks[0], blocks[0].devices[1], {}), 4, 0);
    near("fins at half weight", device_fins(blocks[0], blocks[0].devices[1], {{"weight", "0.5"}}), 2, 0);
    near("spaced nfin", device_fins(blocks[0], blocks[0].devices[2], {}), 6, 0);
    throws("override of an unknown parameter", [&] { device_fins(blocks[0], blocks[0].devices[1], {{"size", "2"}}); });
    throws("netlist with no .ends", [&] { read_netlist(cases + "/sizer_no_ends.sp"); });
    throws("device with no nfin", [&] { read_netlist(cases + "/sizer_no_nfin.sp"); });
    throws("missing netlist", [&] { read_netlist(cases + "/sizer_absent.sp"); });
    auto nested = read_netlist(cases + "/sizer_nested.sp");
    near("nested subcircuits", static_cast<double>(nested.size()), 3, 0);
    auto placed = place_devices(nested, nested[0], {});
    near("placed devices", static_cast<double>(placed.size()), 5, 0);
    std::string paths;
    int total = 0;
    for (const auto& device : placed) {
        paths += device.path + " ";
        total += device.nfin;
    }
    std::cout << "sizer_tests: nested paths " << paths << "\n";
    near("fins through the instances", total, 2 + 8 + 3 + 3 + 2, 0);
    near("fins at half weight through the instances",
         place_devices(nested, nested[0], {{"weight", "0.5"}})[1].nfin, 4, 0);
    throws("m= on an instance", [&] { place_devices(read_netlist(cases + "/sizer_instance_m.sp"),
                                                    read_netlist(cases + "/sizer_instance_m.sp")[0], {}); });
    auto half = read_netlist(cases + "/sizer_half_fin.sp");
    throws("half a fin", [&] { device_fins(half[0], half[0].devices[1], {{"weight", "0.5"}}); });

    // report
    section("report");
    Report report;
    report.device("block", "Na", round_up(2.5), "5 / 2");
    report.same("block", "Nb", "Na");
    near("matched device", report.fins("block", "Nb"), 3, 0);
    throws("device sized twice", [&] { report.rule("block", "Na", 1, "again"); });
    throws("copy of an unsized device", [&] { report.same("block", "Nc", "Nd"); });

    // listed misses
    section("listed misses");
    auto listed = read_listed_misses(cases + "/sizer_listed_both.txt");
    near("listed lines", static_cast<double>(listed.size()), 2, 0);
    near("netlist fins of the second line", listed[1].netlist_fins, 2, 0);
    near("sizer fins of the second line", listed[1].sizer_fins, 3, 0);
    near("line number of the second line", listed[1].line, 3, 0);
    near("variant block kept whole", listed[1].block == "sizer_case(weight=0.5)", 1, 0);
    near("device in lower case", listed[0].device == "nload", 1, 0);
    near("reason kept whole", listed[0].reason == "load set by simulation", 1, 0);
    near("empty list", static_cast<double>(read_listed_misses(cases + "/sizer_listed_empty.txt").size()), 0, 0);
    throws("garbled listed fin count", [&] { read_listed_misses(cases + "/sizer_listed_garbled.txt"); });
    throws("listed line with no reason", [&] { read_listed_misses(cases + "/sizer_listed_no_reason.txt"); });
    throws("device listed twice", [&] { read_listed_misses(cases + "/sizer_listed_twice.txt"); });
    throws("listed with equal fin counts", [&] { read_listed_misses(cases + "/sizer_listed_equal.txt"); });
    throws("missing list", [&] { read_listed_misses(cases + "/sizer_listed_absent.txt"); });

    std::cout << "sizer_tests: " << checks - failures << " of " << checks << " checks passed\n";
    return failures ? 1 : 0;
}
