// Package channel check

#include "channel_measure.hpp"

#include <cstdio>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

namespace {

// Sources of channel_tran.sp
constexpr channel::Pulse victim_pulse = {100e-12, 20e-12, 125e-12, 1.0};
constexpr channel::Window quiet_window = {0.0, 0.15e-9};
constexpr channel::Window settled_window = {3.7e-9, 4.15e-9};

const std::vector<std::string> ac_names = {"frequency",    "v(thru_far)",  "v(thru_far)", "v(fexta_far)",
                                           "v(fexta_far)", "v(fextb_far)", "v(fextb_far)"};
const std::vector<std::string> tran_names = {"time",         "v(thru_far)",           "v(fexta_far)",
                                             "v(fexta_aggressor_far)", "v(fextb_far)", "v(fextb_aggressor_far)"};

void print(const char *name, double value)
{
    std::printf("%s = %.4f\n", name, value);
}

} // namespace

int main(int argc, char **argv)
{
    if (argc != 3) {
        std::cerr << "usage: channel_check AC_FILE TRAN_FILE\n";
        return 2;
    }
    try {
        // Read both runs
        std::cerr << "channel_check: reading " << argv[1] << " and " << argv[2] << "\n";
        const channel::Table ac = channel::read_table(argv[1], ac_names);
        const channel::Table tran = channel::read_table(argv[2], tran_names);
        const channel::Spectrum through = channel::spectrum(ac, 1);

        // Measure loss, crosstalk and the pulse match
        channel::Figures figures;
        figures.loss_4ghz_db = channel::loss_db(through, 4e9);
        const std::vector<double> &time = tran.columns[0];
        figures.fext_a_pct =
            channel::crosstalk_pct(time, tran.columns[2], tran.columns[3], quiet_window, settled_window);
        figures.fext_b_pct =
            channel::crosstalk_pct(time, tran.columns[4], tran.columns[5], quiet_window, settled_window);
        const std::vector<double> reference = channel::pulse_response(through, victim_pulse, time);
        figures.pulse_match_pct = channel::match_pct(tran.columns[1], reference);

        print("loss_4ghz_db", figures.loss_4ghz_db);
        print("fext_a_pct", figures.fext_a_pct);
        print("fext_b_pct", figures.fext_b_pct);
        print("pulse_match_pct", figures.pulse_match_pct);

        // Apply the limits
        const std::vector<std::string> failed = channel::failures(figures);
        for (const std::string &name : failed)
            std::cerr << "channel_check: " << name << " is out of its limit\n";
        if (!failed.empty())
            return 1;
        std::cerr << "channel_check: all figures within limits\n";
    } catch (const std::exception &error) {
        std::cerr << "channel_check: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
