// Gate length and Activ width of each transistor against the kit's rules.
#pragma once

#include "cell/cell.h"
#include "rules/rules.h"

namespace ovs {

// Throws NetlistError naming the device and the rule where a device is under its gate-length or width rule.
void check_device_sizes(const Rules &rules, const CellSpec &cell);

}  // namespace ovs
