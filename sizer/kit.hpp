// Kit tables at one corner
#pragma once

#include <map>
#include <string>
#include <vector>

namespace gorva {

struct BiasPoint {
    double vgs;
    double id_ua;
    double gm_id;
    double cgg_ff;
    double cgd_ff;
    double cdd_ff;
};

class Kit {
public:
    // Reads mos_iv.csv, mos_cap.csv, mos_ron.csv, inverter.csv and gamma.csv from one corner folder.
    explicit Kit(const std::string& folder);

    std::string folder;

    // Per-fin values, PMOS voltages as magnitudes, interpolated in vgs and between vds curves.
    double current_ua(const std::string& device, double vgs, double vds) const;
    double gm_id(const std::string& device, double vgs, double vds) const;
    double cgg_ff(const std::string& device, double vgs, double vds) const;
    double cgd_ff(const std::string& device, double vgs, double vds) const;
    double cdd_ff(const std::string& device, double vgs, double vds) const;

    // Gate voltage in strong inversion where gm/ID falls to the target.
    double vgs_at_gm_id(const std::string& device, double target, double vds) const;

    // Corner supply, the highest drain voltage of the sweep.
    double vdd() const;

    // Small-signal drain resistance of one fin at the lowest tabulated vds, gate at the rail.
    double ron_ohm(const std::string& device) const;

    // Static resistance vds / id of one fin with the gate at the rail, interpolated in vds.
    double ron_static_ohm(const std::string& device, double vds) const;

    // Inverter delay of the 2-fin inverter against fanout, devices "bare" or "junction".
    double inverter_delay_ps(const std::string& devices, int fanout) const;

private:
    using Curve = std::vector<BiasPoint>;
    std::map<std::string, std::map<double, Curve>> curves_;
    std::map<std::string, double> ron_;
    std::map<std::string, std::map<double, double>> ron_static_;
    std::map<std::string, std::map<int, double>> delay_;

    double interpolate(const std::string& device, double vgs, double vds,
                       double BiasPoint::*field) const;
    const std::map<double, Curve>& curves(const std::string& device) const;
};

}
