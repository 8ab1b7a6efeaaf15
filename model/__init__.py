"""Real-number model of Seltap: block runs, the Icarus benches and their figures."""
