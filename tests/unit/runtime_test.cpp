#include <gtest/gtest.h>

#include <unistd.h>

#include "core/error.h"
#include "core/json_file.h"
#include "report/runtime.h"

using namespace haste;

namespace {

fs::path records_with(const std::string &text)
{
    fs::path file = fs::temp_directory_path() / ("haste_runtime_" + std::to_string(::getpid()) + ".jsonl");
    write_text(file, text);
    return file;
}

const char *characterise_line
    = R"({"stage":"characterise","cell":"c","corner":"k","run":100,"cached":0,"seconds":12.5,"workers":2})";

}

TEST(RuntimeReport, BracketsHeldPerStageAndInTotal)
{
    fs::path file = records_with(std::string(characterise_line) + "\n"
                                 + R"({"stage":"constrain","cell":"c","corner":"k","run":60,"cached":0,"seconds":7.25,)"
                                 + R"("workers":2,"predicted_brackets":14,"held_brackets":12})" + "\n"
                                 + R"({"stage":"constrain","cell":"c","corner":"a","run":30,"cached":4,"seconds":3,)"
                                 + R"("workers":2,"predicted_brackets":16,"held_brackets":15})" + "\n");
    std::string report = runtime_report(file, "a test");
    fs::remove(file);
    EXPECT_NE(report.find("| characterise | c | k | 100 | 0 | 12.5 | 2 |  |\n"), std::string::npos) << report;
    EXPECT_NE(report.find("| constrain | c | k | 60 | 0 | 7.2 | 2 | 12 of 14 |\n"), std::string::npos) << report;
    EXPECT_NE(report.find("| total | | | 190 | 4 | 22.8 | | 27 of 30 |\n"), std::string::npos) << report;
}

TEST(RuntimeReport, OneBracketCountOrMoreHeldThanPredictedFails)
{
    std::string head = R"({"stage":"constrain","cell":"c","corner":"k","run":60,"cached":0,"seconds":7,"workers":2,)";
    fs::path file = records_with(head + R"("predicted_brackets":14})" + "\n");
    EXPECT_THROW(runtime_report(file, "t"), InputError);
    write_text(file, head + R"("predicted_brackets":14,"held_brackets":15})" + "\n");
    EXPECT_THROW(runtime_report(file, "t"), InputError);
    write_text(file, head + R"("predicted_brackets":14,"held_brackets":"all"})" + "\n");
    EXPECT_THROW(runtime_report(file, "t"), InputError);
    write_text(file, std::string(characterise_line).substr(0, 40) + "\n");
    EXPECT_THROW(runtime_report(file, "t"), InputError);
    fs::remove(file);
    EXPECT_THROW(runtime_report(file, "t"), InputError);
}
