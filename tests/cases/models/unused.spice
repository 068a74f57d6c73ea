* devices no test cell uses
.model case_npn npn bf=80
