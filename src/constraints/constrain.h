#pragma once

#include <string>
#include <vector>

#include "characterise/tables.h"
#include "constraints/trial.h"
#include "core/cell_spec.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace haste {

inline const char *const constraint_template = "CONSTRAINT_4x4";
inline const char *const pulse_template = "mpw_CONSTRAINT_4x4";

// one point of one constraint table in one stimulus state
struct ConstraintJob {
    const ConstraintSpec *constraint = nullptr;
    size_t edge = 0;
    size_t state = 0;
    size_t row = 0;
    size_t column = 0;
    double constrained_slew = 0;      // ns
    double related_slew = 0;

    TrialRequest at(double offset, const std::string &subckt = "") const;
};

// "rise_constraint" or "fall_constraint"
std::string constraint_table_name(const ConstraintEdgeSpec &edge);

// every point of every table in every state, on the kit's constraint grids
std::vector<ConstraintJob> constraint_jobs(const CellSpec &spec, const LibertyHeader &header);

// reference delay of every capture and pulse job; keep jobs get none
std::vector<double> reference_delays(Runner &runner, const Corner &corner, const CellSpec &spec,
                                     const std::string &subckt, const LibertyHeader &header,
                                     const std::vector<ConstraintJob> &jobs, const std::string &stage);

// whether each trial passes its job's criterion
std::vector<bool> judge_trials(const std::vector<ConstraintJob> &jobs, const std::vector<size_t> &job_of,
                               const std::vector<TrialValues> &values, const std::vector<double> &references,
                               double vdd, const CellSpec &spec);

// bisected constraints of every table on the given subcircuit; the largest value over the states is kept
std::vector<ConstraintData> characterise_constraints(Runner &runner, const Corner &corner, const CellSpec &spec,
                                                     const std::string &subckt, const LibertyHeader &header);

// the largest of the candidates and its index; ties keep the first
std::pair<double, size_t> largest(const std::vector<double> &candidates);

}
