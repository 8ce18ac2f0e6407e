// ============================================================================
// ip_devices.hpp    element census of the lane's own netlist
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace census {

struct Finding {
    std::string file;
    std::string subcircuit;
    std::string card;
};

// Reads a SPICE file and the files it includes (relative to it), and lists every
// element inside a subcircuit that is neither an instance of a kit device or of
// a subcircuit defined in these files, nor a wire estimate (a capacitor cw_*).
std::vector<Finding> foreign_elements(const std::string& top);

// The same for text already read, with its includes resolved from folder
std::vector<Finding> foreign_elements_in(const std::string& text, const std::string& folder, const std::string& origin);

}  // namespace census
