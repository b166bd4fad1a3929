#include "constraints/criteria.h"
#include "core/error.h"

#include <algorithm>
#include <cmath>

namespace haste {

Check check_of(const std::string &timing_type)
{
    auto starts = [&](const char *prefix) { return timing_type.rfind(prefix, 0) == 0; };
    if (starts("setup_") || starts("recovery_"))
        return Check::capture;
    if (starts("hold_") || starts("removal_"))
        return Check::keep;
    if (timing_type == "min_pulse_width")
        return Check::pulse;
    throw InputError("no pass criterion for timing type '" + timing_type + "'");
}

Check check_of(const ConstraintSpec &constraint, size_t edge, size_t state)
{
    if (edge >= constraint.edges.size() || state >= constraint.edges[edge].states.size())
        throw InputError(constraint.pin + " " + constraint.timing_type + " has no edge " + std::to_string(edge)
                         + " state " + std::to_string(state));
    Check check = check_of(constraint.timing_type);
    if (!constraint.edges[edge].switches(state))
        return check;
    if (constraint.timing_type.rfind("hold_", 0) != 0)
        throw InputError(constraint.pin + " " + constraint.timing_type + ": only a hold has switching states");
    return Check::switching;
}

int start_rail(const TrialValues &values, double vdd, const std::string &what)
{
    if (!std::isfinite(values.before))
        throw RunError(what + ": no output level before the trial");
    if (values.before <= rail_fraction * vdd)
        return 0;
    if (values.before >= (1 - rail_fraction) * vdd)
        return 1;
    throw RunError(what + ": output at " + std::to_string(values.before) + " V before the trial, between the rails");
}

double distance_from_rail(const TrialValues &values, int rail, double vdd)
{
    double target = rail * vdd;
    return std::max({std::fabs(values.high - target), std::fabs(values.low - target), std::fabs(values.end - target)});
}

bool keeps(const TrialValues &values, double vdd, const std::string &what)
{
    return keep_margin(values, vdd, what) <= 0;
}

bool captures(const TrialValues &values, double vdd, double reference_delay, const std::string &what)
{
    int rail = 1 - start_rail(values, vdd, what);
    if (distance_from_rail(values, rail, vdd) > rail_fraction * vdd)
        return false;
    // the output settled on the other rail, so it crossed the threshold and a delay must be there
    return delay_margin(values, reference_delay, what) <= 0;
}

double keep_margin(const TrialValues &values, double vdd, const std::string &what)
{
    return distance_from_rail(values, start_rail(values, vdd, what), vdd) - rail_fraction * vdd;
}

double delay_margin(const TrialValues &values, double reference_delay, const std::string &what)
{
    if (!(reference_delay > 0))
        throw RunError(what + ": the reference delay is " + std::to_string(reference_delay * 1e9) + " ns");
    if (!values.delay)
        throw RunError(what + ": the output switched but gave no delay");
    return *values.delay - push_out_limit * reference_delay;
}

}
