// Kit tables at one corner

#include "kit.hpp"

#include "csv.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace gorva {

namespace {

double along_curve(const std::vector<BiasPoint>& curve, double vgs, double BiasPoint::*field,
                   const std::string& where)
{
    if (curve.size() < 2 || vgs < curve.front().vgs - 1e-9 || vgs > curve.back().vgs + 1e-9)
        throw std::runtime_error(where + ": vgs " + std::to_string(vgs) + " V is outside the table");
    for (size_t i = 1; i < curve.size(); ++i) {
        if (vgs <= curve[i].vgs + 1e-12) {
            const auto& low = curve[i - 1];
            const auto& high = curve[i];
            double span = high.vgs - low.vgs;
            double weight = span > 0 ? (vgs - low.vgs) / span : 0.0;
            return low.*field + weight * (high.*field - low.*field);
        }
    }
    return curve.back().*field;
}

}

Kit::Kit(const std::string& corner_folder) : folder(corner_folder)
{
    // collect the device curves at one fin
    Table iv = read_csv(folder + "/mos_iv.csv");
    Table cap = read_csv(folder + "/mos_cap.csv");
    if (iv.rows.size() != cap.rows.size())
        throw std::runtime_error(folder + ": mos_iv.csv and mos_cap.csv differ in length");
    size_t device = iv.column("device"), nfin = iv.column("nfin"), vds = iv.column("vds"),
           vgs = iv.column("vgs"), id = iv.column("id_ua"), gm_id = iv.column("gm_id");
    size_t cap_vgs = cap.column("vgs"), cap_vds = cap.column("vds"), cgg = cap.column("cgg_ff"),
           cgd = cap.column("cgd_ff"), cdd = cap.column("cdd_ff");
    for (size_t row = 0; row < iv.rows.size(); ++row) {
        if (iv.number(row, nfin) != 1)
            continue;
        if (std::fabs(cap.number(row, cap_vgs) - iv.number(row, vgs)) > 1e-9
            || std::fabs(cap.number(row, cap_vds) - iv.number(row, vds)) > 1e-9)
            throw std::runtime_error(folder + ": mos_cap.csv row " + std::to_string(row + 1)
                                     + " is not at the bias of mos_iv.csv");
        BiasPoint point{iv.number(row, vgs), iv.number(row, id), iv.number(row, gm_id),
                        cap.number(row, cgg), cap.number(row, cgd), cap.number(row, cdd)};
        curves_[iv.text(row, device)][iv.number(row, vds)].push_back(point);
    }
    for (auto& [name, by_vds] : curves_)
        for (auto& [drain, curve] : by_vds)
            std::sort(curve.begin(), curve.end(),
                      [](const BiasPoint& a, const BiasPoint& b) { return a.vgs < b.vgs; });

    // take the on-resistance at the smallest drain voltage
    Table ron = read_csv(folder + "/mos_ron.csv");
    size_t ron_device = ron.column("device"), ron_nfin = ron.column("nfin"),
           ron_vds = ron.column("vds"), rds = ron.column("rds_ohm"), ron_static = ron.column("ron_ohm");
    std::map<std::string, double> lowest;
    for (size_t row = 0; row < ron.rows.size(); ++row) {
        if (ron.number(row, ron_nfin) != 1)
            continue;
        const std::string& name = ron.text(row, ron_device);
        double drain = ron.number(row, ron_vds);
        ron_static_[name][drain] = ron.number(row, ron_static);
        if (!lowest.count(name) || drain < lowest[name]) {
            lowest[name] = drain;
            ron_[name] = ron.number(row, rds);
        }
    }

    // collect inverter delays
    Table inverter = read_csv(folder + "/inverter.csv");
    size_t devices = inverter.column("devices"), fanout = inverter.column("fanout"),
           tpd = inverter.column("tpd_ps");
    for (size_t row = 0; row < inverter.rows.size(); ++row) {
        double count = inverter.number(row, fanout);
        delay_[inverter.text(row, devices)][static_cast<int>(count)] = inverter.number(row, tpd);
    }

    for (const char* name : {"nmos_lvt", "pmos_lvt"}) {
        if (!curves_.count(name))
            throw std::runtime_error(folder + ": no " + std::string(name) + " rows at one fin");
        if (!ron_.count(name))
            throw std::runtime_error(folder + ": no " + std::string(name) + " on-resistance");
    }
}

const std::map<double, Kit::Curve>& Kit::curves(const std::string& device) const
{
    auto found = curves_.find(device);
    if (found == curves_.end())
        throw std::runtime_error(folder + ": no device " + device);
    return found->second;
}

double Kit::interpolate(const std::string& device, double vgs, double vds,
                        double BiasPoint::*field) const
{
    const auto& by_vds = curves(device);
    std::string where = folder + " " + device;
    auto high = by_vds.lower_bound(vds - 1e-9);
    if (high == by_vds.end() || (high == by_vds.begin() && vds < high->first - 1e-9))
        throw std::runtime_error(where + ": vds " + std::to_string(vds) + " V is outside the table");
    if (std::fabs(high->first - vds) < 1e-9)
        return along_curve(high->second, vgs, field, where);
    auto low = std::prev(high);
    double weight = (vds - low->first) / (high->first - low->first);
    double at_low = along_curve(low->second, vgs, field, where);
    double at_high = along_curve(high->second, vgs, field, where);
    return at_low + weight * (at_high - at_low);
}

double Kit::current_ua(const std::string& device, double vgs, double vds) const
{
    return interpolate(device, vgs, vds, &BiasPoint::id_ua);
}

double Kit::gm_id(const std::string& device, double vgs, double vds) const
{
    return interpolate(device, vgs, vds, &BiasPoint::gm_id);
}

double Kit::cgg_ff(const std::string& device, double vgs, double vds) const
{
    return interpolate(device, vgs, vds, &BiasPoint::cgg_ff);
}

double Kit::cgd_ff(const std::string& device, double vgs, double vds) const
{
    return interpolate(device, vgs, vds, &BiasPoint::cgd_ff);
}

double Kit::cdd_ff(const std::string& device, double vgs, double vds) const
{
    return interpolate(device, vgs, vds, &BiasPoint::cdd_ff);
}

double Kit::vgs_at_gm_id(const std::string& device, double target, double vds) const
{
    // walk down from the top of the sweep, gm/ID rises as the gate voltage falls
    const auto& any = curves(device).begin()->second;
    double top = any.back().vgs, bottom = any.front().vgs;
    double step = 0.001;
    double previous = gm_id(device, top, vds);
    if (previous > target)
        throw std::runtime_error(folder + " " + device + ": gm/ID " + std::to_string(target)
                                 + " is below the table at vgs " + std::to_string(top));
    for (double vgs = top - step; vgs >= bottom; vgs -= step) {
        double value = gm_id(device, vgs, vds);
        if (value >= target) {
            double weight = (target - previous) / (value - previous);
            return vgs + step - weight * step;
        }
        if (value < previous)
            break;
        previous = value;
    }
    throw std::runtime_error(folder + " " + device + ": gm/ID " + std::to_string(target)
                             + " is not reached in strong inversion");
}

double Kit::vdd() const
{
    return curves("nmos_lvt").rbegin()->first;
}

double Kit::ron_ohm(const std::string& device) const
{
    auto found = ron_.find(device);
    if (found == ron_.end())
        throw std::runtime_error(folder + ": no on-resistance for " + device);
    return found->second;
}

double Kit::ron_static_ohm(const std::string& device, double vds) const
{
    auto found = ron_static_.find(device);
    if (found == ron_static_.end())
        throw std::runtime_error(folder + ": no on-resistance for " + device);
    const auto& by_vds = found->second;
    auto high = by_vds.lower_bound(vds - 1e-12);
    if (high == by_vds.end() || (high == by_vds.begin() && vds < high->first - 1e-12))
        throw std::runtime_error(folder + " " + device + ": vds " + std::to_string(vds)
                                 + " V is outside the on-resistance table");
    if (high == by_vds.begin() || std::fabs(high->first - vds) < 1e-12)
        return high->second;
    auto low = std::prev(high);
    double weight = (vds - low->first) / (high->first - low->first);
    return low->second + weight * (high->second - low->second);
}

double Kit::inverter_delay_ps(const std::string& devices, int fanout) const
{
    auto set = delay_.find(devices);
    if (set == delay_.end() || !set->second.count(fanout))
        throw std::runtime_error(folder + ": no inverter delay for " + devices + " at fanout "
                                 + std::to_string(fanout));
    return set->second.at(fanout);
}

}
