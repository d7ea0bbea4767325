// SPICE netlist reading for the size check
#pragma once

#include <map>
#include <string>
#include <vector>

namespace gorva {

struct Device {
    std::string name;
    std::string model;
    std::string nfin;
    std::string multiplier;
    int line;
};

struct Instance {
    std::string name;
    std::string subcircuit;
    std::map<std::string, std::string> parameters;
    int line;
};

struct Subcircuit {
    std::string name;
    std::string file;
    std::string parent;
    std::map<std::string, std::string> parameters;
    std::vector<Device> devices;
    std::vector<Instance> instances;
};

// A device of a block with its instance path and evaluated size.
struct PlacedDevice {
    std::string path;
    int nfin;
    std::string file;
    int line;
};

using Parameters = std::map<std::string, std::string>;

// Reads every .subckt of a file, nested ones too, names in lower case. Throws on a garbled file.
std::vector<Subcircuit> read_netlist(const std::string& path);

// Evaluates a parameter expression such as {4*weight}, looking names up in the parameters.
double evaluate(const std::string& expression, const Parameters& parameters);

// Fin count of a device of a subcircuit with its parameters and overrides, which must be whole.
int device_fins(const Subcircuit& block, const Device& device, const Parameters& overrides);

// Every device of a block through its instances of the other subcircuits, named by path
// (xout0.xlo1_0.n1). Instances of subcircuits that are not in the list, such as kit cells,
// are skipped. An m= on an instance or device that is not 1 is an error, because ngspice
// ignores it on an instance.
std::vector<PlacedDevice> place_devices(const std::vector<Subcircuit>& all, const Subcircuit& block,
                                        const Parameters& overrides);

std::string lower(std::string text);

}
