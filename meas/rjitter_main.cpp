// Random-jitter estimate
#include "rjitter.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> words(argv + 1, argv + argc);
    const int status = run_rjitter(words, std::cout, std::cerr);
    std::cout.flush();
    return std::cout ? status : 1;
}
