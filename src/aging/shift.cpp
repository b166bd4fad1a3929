#include "aging/shift.h"
#include "aging/netlist.h"

namespace haste {

fs::path shift_file(const Config &config, const std::string &corner, const std::string &cell)
{
    return config.build / "shift" / corner / (cell + ".json");
}

fs::path aged_netlist_file(const Config &config, const std::string &corner, const std::string &cell)
{
    return config.build / "netlists" / corner / (cell + ".sp");
}

std::string netlist_text(const CellNetlist &cell, const std::string &corner, const std::map<std::string, double> &shifts)
{
    return "* haste shift " + cell.name + " --corner " + corner + "\n" + shifted_subckt(cell, shifts);
}

}
