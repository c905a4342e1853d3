"""ziguard: RF-input ESD protection networks for the IHP SG13G2 kit, compiled with klayout.db."""
