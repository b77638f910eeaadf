// Subcommands
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

void run_edges(const std::vector<std::string>& words, std::ostream& out);
void run_delay(const std::vector<std::string>& words, std::ostream& out);
void run_lock(const std::vector<std::string>& words, std::ostream& out);
void run_trace(const std::vector<std::string>& words, std::ostream& out);
void run_compare(const std::vector<std::string>& words, std::ostream& out);
void run_spacing(const std::vector<std::string>& words, std::ostream& out);
void run_power(const std::vector<std::string>& words, std::ostream& out);
void run_mean(const std::vector<std::string>& words, std::ostream& out);
void run_skew(const std::vector<std::string>& words, std::ostream& out);
void run_arbiter(const std::vector<std::string>& words, std::ostream& out);
void run_steps(const std::vector<std::string>& words, std::ostream& out);
void run_calibrate(const std::vector<std::string>& words, std::ostream& out);
void run_superpose(const std::vector<std::string>& words, std::ostream& out);
